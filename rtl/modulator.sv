// Divider-domain modulator

module modulator #(
    parameter int STEP = 2771
) (
    input  logic       fb,
    input  logic       reset,
    input  logic       fractional,
    input  logic       spread,
    input  logic [9:0] hold,
    output logic [3:0] p
);

  localparam logic [23:0] FULL = 24'hFFFFFF;

  logic [1:0]        release_chain;
  logic              reset_fb;
  logic [1:0]        fractional_sync, spread_sync;
  logic [9:0]        count;
  logic [23:0]       fraction;
  logic signed [3:0] correction;

  // Release reset on fb
  always_ff @(posedge fb or posedge reset) begin
    if (reset) release_chain <= 2'b00;
    else release_chain <= {release_chain[0], 1'b1};
  end

  assign reset_fb = ~release_chain[1];

  // Bring the mode bits into the fb domain
  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) begin
      fractional_sync <= 2'b00;
      spread_sync     <= 2'b00;
    end else begin
      fractional_sync <= {fractional_sync[0], fractional};
      spread_sync     <= {spread_sync[0], spread};
    end
  end

  // The held value is a static register setting, so it is sampled without a synchroniser.
  profile triangle (
      .clock (fb),
      .reset (reset_fb),
      .spread(spread_sync[1]),
      .hold  (hold),
      .count (count)
  );

  // Form F from the count
  assign fraction = FULL - 24'(count) * 24'(STEP);

  mash111 #(
      .WIDTH(24)
  ) shaper (
      .clock     (fb),
      .reset     (reset_fb),
      .enable    (fractional_sync[1]),
      .fraction  (fraction),
      .correction(correction)
  );

  // Load the modulus, 16 + p
  always_ff @(posedge fb or posedge reset_fb) begin
    if (reset_fb) p <= 4'd4;
    else if (!fractional_sync[1]) p <= 4'd4;
    else p <= 4'd3 + correction;
  end

endmodule
