// Modulator for d_cosim

`timescale 1ps / 1ps

module modulator_cosim (
    input  wire [13:0] controls,
    output wire [3:0]  p
);

  logic [13:0] known = 14'd0;
  integer      log;
  integer      cycle;
  real         edge_time;

  // An adc_bridge output passes through the unknown state between its thresholds, and
  // 0-x-1 is two rising edges in Verilog. Each bit keeps its last known level instead,
  // which also gives the bridge the hysteresis between in_low and in_high.
  always @(controls) begin
    for (int index = 0; index < 14; index++) begin
      if (controls[index] === 1'b0 || controls[index] === 1'b1) known[index] = controls[index];
    end
  end

  // Unpack the control vector, fb first
  modulator core (
      .fb        (known[13]),
      .reset     (known[12]),
      .fractional(known[11]),
      .spread    (known[10]),
      .hold      (known[9:0]),
      .p         (p)
  );

  initial begin
    cycle = 0;
    edge_time = 0.0;
    log = $fopen("modulus.log", "w");
    $fwrite(log, "# cycle time_ps p modulus\n");
    $fflush(log);
  end

  // Count fb edges
  always @(posedge known[13]) begin
    cycle = cycle + 1;
    edge_time = $realtime;
  end

  // Write each loaded modulus half a cycle later, when p is settled
  always @(negedge known[13]) begin
    if (cycle > 0) begin
      $fwrite(log, "%0d %0.0f %0d %0d\n", cycle, edge_time, p, 16 + p);
      $fflush(log);
    end
  end

endmodule
