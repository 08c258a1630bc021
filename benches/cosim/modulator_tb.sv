// Modulator trace testbench

`timescale 1ps / 1ps

module modulator_tb;

  localparam int HALF = 13333;
  localparam int LIMIT = 65536;

  logic       fb = 1'b0;
  logic       reset = 1'b0;
  logic       fractional = 1'b0;
  logic       spread = 1'b0;
  logic [9:0] hold = 10'd0;
  wire  [3:0] p;

  logic [11:0] stimulus[LIMIT];
  string       stimulus_path, trace_path;
  integer      edges, trace, edge_index;

  modulator dut (
      .fb        (fb),
      .reset     (reset),
      .fractional(fractional),
      .spread    (spread),
      .hold      (hold),
      .p         (p)
  );

  initial begin
    // Read the schedule, one {fractional, spread, hold} word an edge
    if (!$value$plusargs("stimulus=%s", stimulus_path)) $fatal(1, "no +stimulus= given");
    if (!$value$plusargs("trace=%s", trace_path)) $fatal(1, "no +trace= given");
    if (!$value$plusargs("edges=%d", edges)) $fatal(1, "no +edges= given");
    if (edges < 1 || edges > LIMIT) $fatal(1, "edges out of range: %0d", edges);
    for (edge_index = 0; edge_index < LIMIT; edge_index++) stimulus[edge_index] = 12'hxxx;
    $readmemh(stimulus_path, stimulus, 0, edges - 1);
    if (^stimulus[edges-1] === 1'bx) $fatal(1, "stimulus has fewer than %0d words", edges);

    // Assert reset with an edge and no clock
    #HALF reset = 1'b1;
    #(4 * HALF);
    if (^p === 1'bx || p !== 4'd4) $fatal(1, "p is %b after reset with no clock", p);
    if (^dut.count === 1'bx || dut.count !== 10'd0) $fatal(1, "count is %b after reset with no clock", dut.count);
    $display("reset check passed: p = %0d with no clock", p);

    trace = $fopen(trace_path, "w");
    if (trace == 0) $fatal(1, "cannot write %s", trace_path);
    reset = 1'b0;

    // Apply each word half a cycle ahead of its edge
    for (edge_index = 0; edge_index < edges; edge_index++) begin
      {fractional, spread, hold} = stimulus[edge_index];
      #HALF fb = 1'b1;
      #1;
      if (^p === 1'bx) $fatal(1, "p unknown after edge %0d", edge_index);
      $fwrite(trace, "%0d %0d %0d\n", edge_index, p, dut.count);
      #(HALF - 1) fb = 1'b0;
    end

    $fclose(trace);
    $display("wrote %0d edges to %s", edges, trace_path);
    $finish;
  end

endmodule
