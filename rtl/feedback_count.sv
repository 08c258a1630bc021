// fb count in the reference domain

module feedback_count #(
    parameter int WIDTH = 8
) (
    input  logic             clock,
    input  logic             reset,
    input  logic [WIDTH-1:0] gray,
    output logic [WIDTH-1:0] count
);

  logic [WIDTH-1:0] gray_synced, binary;

  synchroniser #(
      .WIDTH(WIDTH)
  ) sample (
      .clock(clock),
      .reset(reset),
      .in   (gray),
      .out  (gray_synced)
  );

  // Convert to binary, most significant bit first
  always_comb begin
    logic running;
    running = 1'b0;
    for (int i = WIDTH - 1; i >= 0; i--) begin
      running   = running ^ gray_synced[i];
      binary[i] = running;
    end
  end

  always_ff @(posedge clock or posedge reset) begin
    if (reset) count <= '0;
    else count <= binary;
  end

endmodule
