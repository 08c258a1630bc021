// Modulus log for d_cosim

`timescale 1ps / 1ps

module modulus_logger (
    input wire       fb,
    input wire [3:0] p
);

  integer log;
  integer cycle;
  real    edge_time;

  initial begin
    cycle = 0;
    edge_time = 0.0;
    log = $fopen("modulus.log", "w");
    $fwrite(log, "# cycle time_ps p modulus\n");
    $fflush(log);
  end

  // Count fb edges
  always @(posedge fb) begin
    cycle = cycle + 1;
    edge_time = $realtime;
  end

  // Write each loaded modulus half a cycle later, when p is settled
  always @(negedge fb) begin
    if (cycle > 0) begin
      $fwrite(log, "%0d %0.0f %0d %0d\n", cycle, edge_time, p, 16 + p);
      $fflush(log);
    end
  end

endmodule
