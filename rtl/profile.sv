// Triangle spread profile

module profile #(
    parameter int TOP = 600
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       spread,
    input  logic [9:0] hold,
    output logic [9:0] count
);

  logic       rising;
  logic       rising_next;
  logic [9:0] held;

  // Clamp the held value to the triangle's range
  assign held = (hold > 10'(TOP)) ? 10'(TOP) : hold;

  // Turn at either end
  always_comb begin
    if (count == 10'd0) rising_next = 1'b1;
    else if (count >= 10'(TOP)) rising_next = 1'b0;
    else rising_next = rising;
  end

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      count  <= 10'd0;
      rising <= 1'b1;
    end else if (!spread) begin
      count  <= held;
      rising <= 1'b1;
    end else begin
      count  <= rising_next ? count + 10'd1 : count - 10'd1;
      rising <= rising_next;
    end
  end

endmodule
