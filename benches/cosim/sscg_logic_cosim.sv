// Clock generator logic for d_cosim

`timescale 1ps / 1ps

module sscg_logic_cosim (
    input  wire [10:0] controls,
    output wire [22:0] outputs
);

  logic [10:0] known = 11'd0;
  logic        reset_writer;
  logic [1:0]  written;
  logic [1:0]  address;
  logic        write_enable;
  logic [15:0] write_data;
  wire  [15:0] read_data;
  wire         bias_en, settle, preset, loop_en, locked, ready, cal_fail, trim_fail;
  wire  [4:0]  band;
  wire  [3:0]  p;
  wire  [5:0]  trim;
  wire         ref_in, fb, reset, cmp, closed, spread;
  wire  [4:0]  band_start;
  integer      log;

  // Keep each bit's last known level, because an adc_bridge passes through x between
  // its thresholds and 0-x-1 would count as two rising edges.
  always @(controls) begin
    for (int index = 0; index < 11; index++) begin
      if (controls[index] === 1'b0 || controls[index] === 1'b1) known[index] = controls[index];
    end
  end

  // Unpack the control vector, ref_in first
  assign {ref_in, fb, reset, cmp, closed, spread, band_start} = known;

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
      .locked      (locked),
      .ready       (ready),
      .cal_fail    (cal_fail),
      .trim_fail   (trim_fail)
  );

  assign outputs = {bias_en, settle, preset, loop_en, band, p, trim, locked, ready, cal_fail, trim_fail};

  reset_release release_writer (
      .clock       (ref_in),
      .reset       (reset),
      .reset_synced(reset_writer)
  );

  // Write the band, then the control register, once reset is released. With closed high the
  // write restarts the sequencer straight into lock detection on band_start, with the loop closed.
  always @(posedge ref_in or posedge reset_writer) begin
    if (reset_writer) begin
      written      <= 2'd0;
      address      <= 2'd0;
      write_enable <= 1'b0;
      write_data   <= 16'd0;
    end else begin
      case (written)
        2'd0: begin
          address      <= 2'd2;
          write_data   <= {11'd0, band_start};
          write_enable <= 1'b1;
          written      <= 2'd1;
        end
        2'd1: begin
          address      <= 2'd0;
          write_data   <= {10'd0, closed, closed, 1'b1, closed, spread, 1'b1};
          write_enable <= 1'b1;
          written      <= 2'd2;
        end
        default: write_enable <= 1'b0;
      endcase
    end
  end

  initial begin
    log = $fopen("logic.log", "w");
    $fwrite(log, "# time_ps bias_en settle preset loop_en band p trim locked ready cal_fail trim_fail\n");
    $fflush(log);
  end

  // Log every change of the outputs
  always @(outputs) begin
    $fwrite(log, "%0.0f %b %b %b %b %0d %0d %0d %b %b %b %b\n", $realtime, bias_en, settle, preset, loop_en,
            band, p, trim, locked, ready, cal_fail, trim_fail);
    $fflush(log);
  end

endmodule
