// Modulator for d_cosim

`timescale 1ps / 1ps

module modulator_cosim (
    input  wire [13:0] controls,
    output wire [3:0]  p
);

  wire [13:0] known;

  known_levels #(
      .WIDTH(14)
  ) levels (
      .in (controls),
      .out(known)
  );

  // Unpack the control vector, fb first
  modulator core (
      .fb        (known[13]),
      .reset     (known[12]),
      .fractional(known[11]),
      .spread    (known[10]),
      .hold      (known[9:0]),
      .p         (p)
  );

  modulus_logger moduli (
      .fb(known[13]),
      .p (p)
  );

endmodule
