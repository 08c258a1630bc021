// Reset release

module reset_release (
    input  logic clock,
    input  logic reset,
    output logic reset_synced
);

  logic [1:0] chain;

  // Assert at once, release on the second clock edge
  always_ff @(posedge clock or posedge reset) begin
    if (reset) chain <= 2'b00;
    else chain <= {chain[0], 1'b1};
  end

  assign reset_synced = ~chain[1];

endmodule
