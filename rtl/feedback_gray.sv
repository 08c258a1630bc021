// Gray count of fb edges

module feedback_gray #(
    parameter int WIDTH = 8
) (
    input  logic             fb,
    input  logic             reset,
    output logic [WIDTH-1:0] gray
);

  logic             reset_fb;
  logic [WIDTH-1:0] count, next;

  reset_release release_fb (
      .clock       (fb),
      .reset       (reset),
      .reset_synced(reset_fb)
  );

  assign next = count + 1'b1;

  // Register the Gray code itself, so only one bit moves on each edge
  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) begin
      count <= '0;
      gray  <= '0;
    end else begin
      count <= next;
      gray  <= next ^ (next >> 1);
    end
  end

endmodule
