// Spread-spectrum clock generator logic

module sscg_logic (
    input logic ref_in,
    input logic fb,
    input logic reset,
    input logic cmp,

    input  logic [2:0]  address,
    input  logic        write_enable,
    input  logic [15:0] write_data,
    output logic [15:0] read_data,

    output logic       bias_en,
    output logic       settle,
    output logic       preset,
    output logic       loop_en,
    output logic [4:0] band,
    output logic [3:0] p,
    output logic [5:0] trim,
    output logic       trim_side,

    output logic locked,
    output logic ready,
    output logic cal_fail,
    output logic trim_fail
);

  logic       reset_ref;
  logic [7:0] gray, count;
  logic       above;

  logic       enable, spread, restart, trim_enable, trim_track, band_override, closed_start;
  logic [4:0] band_value, band_found;
  logic [5:0] trim_value, trim_found;
  logic       side_found;
  logic       hold_enable, held;
  logic [9:0] hold_count;

  logic       search_run, search_done, search_fail;
  logic       detect_run, locked_now, lock_timeout;
  logic       trim_run, track_run, trim_done, trim_failed, trim_overrun;
  logic       spread_on;
  logic [3:0] losses, state;

  // Hold the profile only while the loop is closed, so that the band search counts at 20
  assign held = hold_enable && loop_en;

  // Divider domain
  modulator shaper (
      .fb        (fb),
      .reset     (reset),
      .fractional(spread_on || held),
      .spread    (spread_on && !held),
      .hold      (held ? hold_count : 10'd0),
      .p         (p)
  );

  feedback_gray #(
      .WIDTH(8)
  ) edges_fb (
      .fb   (fb),
      .reset(reset),
      .gray (gray)
  );

  // Reference domain
  reset_release release_ref (
      .clock       (ref_in),
      .reset       (reset),
      .reset_synced(reset_ref)
  );

  feedback_count #(
      .WIDTH(8)
  ) edges_ref (
      .clock(ref_in),
      .reset(reset_ref),
      .gray (gray),
      .count(count)
  );

  synchroniser #(
      .WIDTH(1)
  ) comparator (
      .clock(ref_in),
      .reset(reset_ref),
      .in   (cmp),
      .out  (above)
  );

  registers control (
      .clock        (ref_in),
      .reset        (reset_ref),
      .address      (address),
      .write_enable (write_enable),
      .write_data   (write_data),
      .read_data    (read_data),
      .enable       (enable),
      .spread       (spread),
      .restart      (restart),
      .trim_enable  (trim_enable),
      .trim_track   (trim_track),
      .band_override(band_override),
      .closed_start (closed_start),
      .band_value   (band_value),
      .trim_value   (trim_value),
      .hold_enable  (hold_enable),
      .hold_count   (hold_count),
      .locked       (locked),
      .ready        (ready),
      .cal_fail     (cal_fail),
      .trim_fail    (trim_fail),
      .losses       (losses),
      .state        (state),
      .band_found   (band_found),
      .trim_found   (trim_found)
  );

  sequencer steps (
      .clock        (ref_in),
      .reset        (reset_ref),
      .enable       (enable),
      .spread       (spread),
      .restart      (restart),
      .trim_enable  (trim_enable),
      .trim_track   (trim_track),
      .band_override(band_override),
      .closed_start (closed_start),
      .search_done  (search_done),
      .search_fail  (search_fail),
      .locked_now   (locked_now),
      .lock_timeout (lock_timeout),
      .trim_done    (trim_done),
      .trim_failed  (trim_failed),
      .trim_overrun (trim_overrun),
      .search_run   (search_run),
      .detect_run   (detect_run),
      .trim_run     (trim_run),
      .track_run    (track_run),
      .spread_on    (spread_on),
      .bias_en      (bias_en),
      .settle       (settle),
      .preset       (preset),
      .loop_en      (loop_en),
      .locked       (locked),
      .ready        (ready),
      .cal_fail     (cal_fail),
      .trim_fail    (trim_fail),
      .losses       (losses),
      .state_code   (state)
  );

  band_search search (
      .clock(ref_in),
      .reset(reset_ref),
      .run  (search_run),
      .count(count),
      .code (band_found),
      .done (search_done),
      .fail (search_fail)
  );

  lock_detect detect (
      .clock  (ref_in),
      .reset  (reset_ref),
      .run    (detect_run),
      .count  (count),
      .locked (locked_now),
      .timeout(lock_timeout)
  );

  duty_trim trim_search (
      .clock  (ref_in),
      .reset  (reset_ref),
      .run    (trim_run),
      .track  (track_run),
      .above  (above),
      .code   (trim_found),
      .side   (side_found),
      .done   (trim_done),
      .fail   (trim_failed),
      .overrun(trim_overrun)
  );

  // Register the codes that leave for the analog blocks
  always_ff @(posedge ref_in or posedge reset_ref) begin
    if (reset_ref) begin
      band      <= 5'd16;
      trim      <= 6'd32;
      trim_side <= 1'b1;
    end else begin
      band      <= band_override ? band_value : band_found;
      trim      <= trim_enable ? trim_found : trim_value;
      trim_side <= side_found;
    end
  end

endmodule
