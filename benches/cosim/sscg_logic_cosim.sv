// Clock generator logic for d_cosim

`timescale 1ps / 1ps

module sscg_logic_cosim (
    input  wire [21:0] controls,
    output wire [24:0] outputs
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] PROFILE = 3'd4;

  wire  [21:0] known;
  logic        reset_writer;
  logic [1:0]  written;
  logic        stepped, handed = 1'b0, reset_seen = 1'b0;
  wire         live;
  wire  [22:0] deck;
  logic [2:0]  address;
  logic        write_enable;
  logic [15:0] write_data;
  wire  [15:0] read_data;
  wire         bias_en, settle, preset, loop_en, locked, ready, cal_fail, trim_fail, trim_side;
  wire  [4:0]  band;
  wire  [3:0]  p;
  wire  [5:0]  trim;
  wire         ref_in, fb, reset, cmp, closed, spread, step;
  wire  [4:0]  band_start;
  wire  [9:0]  hold_count;
  integer      log;

  known_levels #(
      .WIDTH(22)
  ) levels (
      .in (controls),
      .out(known)
  );

  // Unpack the control vector, ref_in first
  assign {ref_in, fb, reset, cmp, closed, spread, step, band_start, hold_count} = known;

  sscg_logic core (
      .ref_in      (ref_in),
      .fb          (fb),
      .reset       (reset),
      .cmp         (cmp),
      .address     (address),
      .write_enable(write_enable),
      .write_data  (write_data),
      .read_data   (read_data),
      .bias_en     (bias_en),
      .settle      (settle),
      .preset      (preset),
      .loop_en     (loop_en),
      .band        (band),
      .p           (p),
      .trim        (trim),
      .trim_side   (trim_side),
      .locked      (locked),
      .ready       (ready),
      .cal_fail    (cal_fail),
      .trim_fail   (trim_fail)
  );

  modulus_logger moduli (
      .fb(fb),
      .p (p)
  );

  // With closed high the deck keeps its own start levels (bias on, preset, settle and the loop
  // enable low, the start band) until the logic closes the loop, so that the bias and preset
  // states of the start-up do not move the filter away from the level the deck starts it at.
  // A cold start passes the logic's outputs from reset on.
  always @(posedge reset) reset_seen <= 1'b1;
  always @(posedge loop_en) handed <= 1'b1;

  assign live = handed === 1'b1 || loop_en === 1'b1 || (reset_seen === 1'b1 && closed === 1'b0);
  assign deck = live ? {bias_en, settle, preset, loop_en, band, p, trim, locked, ready, cal_fail, trim_fail}
                     : {4'b1000, band_start, p, trim, locked, ready, cal_fail, trim_fail};

  // Send bias_en inverted as well, because every d_cosim output is 0 at the operating point and
  // a deck that starts with the bias running drives the bias block through a kit inverter.
  // The comparator's side comes last.
  assign outputs = {deck, !deck[22], trim_side};

  reset_release release_writer (
      .clock       (ref_in),
      .reset       (reset),
      .reset_synced(reset_writer)
  );

  // Write the band, then the control register, once reset is released. With closed high the
  // write restarts the sequencer straight into lock detection on band_start with the loop
  // closed and the duty trim and its tracking off, because a loop deck holds cmp low and
  // tracking would walk the code to 63. With closed low the control bits are as from reset but
  // for spread. A rise of step then holds the profile at hold_count.
  always @(posedge ref_in or posedge reset_writer) begin
    if (reset_writer) begin
      written      <= 2'd0;
      stepped      <= 1'b0;
      address      <= CONTROL;
      write_enable <= 1'b0;
      write_data   <= 16'd0;
    end else begin
      write_enable <= 1'b0;
      case (written)
        2'd0: begin
          address      <= BAND;
          write_data   <= {11'd0, band_start};
          write_enable <= 1'b1;
          written      <= 2'd1;
        end
        2'd1: begin
          address      <= CONTROL;
          write_data   <= {9'd0, !closed, closed, closed, !closed, closed, spread, 1'b1};
          write_enable <= 1'b1;
          written      <= 2'd2;
        end
        default: begin
          if (step && !stepped) begin
            address      <= PROFILE;
            write_data   <= {1'b1, 5'd0, hold_count};
            write_enable <= 1'b1;
            stepped      <= 1'b1;
          end
        end
      endcase
    end
  end

  initial begin
    log = $fopen("logic.log", "w");
    $fwrite(log, "# time_ps bias_en settle preset loop_en band p trim locked ready cal_fail trim_fail\n");
    $fflush(log);
  end

  // Log every change of the logic's own outputs
  always @(bias_en, settle, preset, loop_en, band, p, trim, locked, ready, cal_fail, trim_fail) begin
    $fwrite(log, "%0.0f %b %b %b %b %0d %0d %0d %b %b %b %b\n", $realtime, bias_en, settle, preset, loop_en,
            band, p, trim, locked, ready, cal_fail, trim_fail);
    $fflush(log);
  end

endmodule
