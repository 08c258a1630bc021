// MASH 1-1-1 modulator

module mash111 #(
    parameter int WIDTH = 24
) (
    input  logic              clock,
    input  logic              reset,
    input  logic              enable,
    input  logic [WIDTH-1:0]  fraction,
    output logic signed [3:0] correction
);

  logic [WIDTH-1:0] accumulator1, accumulator2, accumulator3;
  logic [WIDTH:0]   sum1, sum2, sum3;
  logic             carry2_last, carry3_last, carry3_before;

  // Cascade the three accumulators within one cycle
  assign sum1 = {1'b0, accumulator1} + {1'b0, fraction};
  assign sum2 = {1'b0, accumulator2} + {1'b0, sum1[WIDTH-1:0]};
  assign sum3 = {1'b0, accumulator3} + {1'b0, sum2[WIDTH-1:0]};

  // Cancel the first two stages' errors
  assign correction = $signed({3'b000, sum1[WIDTH]})
                    + $signed({3'b000, sum2[WIDTH]}) - $signed({3'b000, carry2_last})
                    + $signed({3'b000, sum3[WIDTH]}) - $signed({2'b00, carry3_last, 1'b0})
                    + $signed({3'b000, carry3_before});

  // Clear every stage while disabled so that each run starts from the reset state
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      accumulator1  <= '0;
      accumulator2  <= '0;
      accumulator3  <= '0;
      carry2_last   <= 1'b0;
      carry3_last   <= 1'b0;
      carry3_before <= 1'b0;
    end else if (!enable) begin
      accumulator1  <= '0;
      accumulator2  <= '0;
      accumulator3  <= '0;
      carry2_last   <= 1'b0;
      carry3_last   <= 1'b0;
      carry3_before <= 1'b0;
    end else begin
      accumulator1  <= sum1[WIDTH-1:0];
      accumulator2  <= sum2[WIDTH-1:0];
      accumulator3  <= sum3[WIDTH-1:0];
      carry2_last   <= sum2[WIDTH];
      carry3_last   <= sum3[WIDTH];
      carry3_before <= carry3_last;
    end
  end

endmodule
