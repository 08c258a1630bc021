// Last known level of each bit

`timescale 1ps / 1ps

module known_levels #(
    parameter int WIDTH = 1
) (
    input  wire  [WIDTH-1:0] in,
    output wire  [WIDTH-1:0] out
);

  logic [WIDTH-1:0] level = '0;

  assign out = level;

  // An adc_bridge output passes through the unknown state between its thresholds, and
  // 0-x-1 is two rising edges in Verilog. Each bit keeps its last known level instead,
  // which also gives the bridge the hysteresis between in_low and in_high.
  always @(in) begin
    for (int index = 0; index < WIDTH; index++) begin
      if (in[index] === 1'b0 || in[index] === 1'b1) level[index] = in[index];
    end
  end

endmodule
