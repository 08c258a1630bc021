// Duty trim search and tracking

module duty_trim #(
    parameter int STEP       = 32,
    parameter int HYSTERESIS = 4
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       run,
    input  logic       track,
    input  logic       above,
    output logic [5:0] code,
    output logic       side,
    output logic       done,
    output logic       fail,
    output logic       overrun
);

  localparam logic [5:0] MIDDLE = 6'b100000;
  localparam logic [2:0] CHECK = 3'd6;
  localparam int TALLY_BITS = $clog2(HYSTERESIS) + 1;
  localparam int TIMER_BITS = $clog2(STEP);
  localparam logic signed [TALLY_BITS-1:0] RISE = TALLY_BITS'(HYSTERESIS - 1);
  localparam logic signed [TALLY_BITS-1:0] FALL = TALLY_BITS'(1 - HYSTERESIS);

  logic                         searching;
  logic [TIMER_BITS-1:0]        timer;
  logic [2:0]                   step;
  logic                         decide, step_end;
  logic                         vote_up, vote_down, in_band;
  logic signed [TALLY_BITS-1:0] tally;

  assign step_end = timer == TIMER_BITS'(STEP - 1);
  assign decide = searching && step_end;

  // Read each tracking decision against the threshold its side selected. A duty past the upper
  // threshold votes down and one below the lower votes up. The other outcome only says the duty
  // is on the near side of that threshold, so it ends a run of votes toward it and leaves a run
  // toward the other threshold, which the next decision tests.
  assign vote_down = side && above;
  assign vote_up = !side && !above;
  assign in_band = side ? tally < 0 : tally > 0;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      searching <= 1'b0;
      timer     <= '0;
      step      <= '0;
      code      <= MIDDLE;
      side      <= 1'b1;
      done      <= 1'b0;
      fail      <= 1'b0;
      tally     <= '0;
      overrun   <= 1'b0;
    end else if (!run) begin
      searching <= 1'b0;
      done      <= 1'b0;
      overrun   <= 1'b0;

      // Tally like votes while tracking, swap the side after each decision, and step the code on a full tally
      if (!track) begin
        timer <= '0;
        tally <= '0;
        side  <= 1'b1;
      end else begin
        timer <= step_end ? '0 : timer + 1'b1;
        if (step_end) begin
          side <= !side;
          if (vote_up && tally == RISE) begin
            tally <= '0;
            if (code == 6'd63) overrun <= 1'b1;
            else code <= code + 1'b1;
          end else if (vote_down && tally == FALL) begin
            tally <= '0;
            if (code == 6'd0) overrun <= 1'b1;
            else code <= code - 1'b1;
          end else if (vote_up) begin
            tally <= tally < 0 ? TALLY_BITS'(1) : tally + 1'b1;
          end else if (vote_down) begin
            tally <= tally > 0 ? -TALLY_BITS'(1) : tally - 1'b1;
          end else if (in_band) begin
            tally <= '0;
          end
        end
      end
    end else begin
      done    <= 1'b0;
      overrun <= 1'b0;
      tally   <= '0;
      side    <= 1'b1;

      // Begin at the middle code
      if (!searching && !done) begin
        searching <= 1'b1;
        code      <= MIDDLE;
        step      <= '0;
        fail      <= 1'b0;
      end else if (searching) begin
        timer <= decide ? '0 : timer + 1'b1;
      end

      // A duty above the upper threshold clears the bit under trial
      if (decide) begin
        if (step == CHECK) begin
          fail      <= (code == 6'd63 && !above) || (code == 6'd0 && above);
          done      <= 1'b1;
          searching <= 1'b0;
        end else begin
          if (above) code[3'd5-step] <= 1'b0;
          if (step != 3'd5) code[3'd4-step] <= 1'b1;
          step <= step + 1'b1;
        end
      end
    end
  end

endmodule
