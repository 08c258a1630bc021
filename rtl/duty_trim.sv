// Duty trim search

module duty_trim #(
    parameter int STEP = 32
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       run,
    input  logic       above,
    output logic [5:0] code,
    output logic       done,
    output logic       fail
);

  localparam logic [5:0] MIDDLE = 6'b100000;
  localparam logic [2:0] CHECK = 3'd6;

  logic       searching;
  logic [5:0] timer;
  logic [2:0] step;
  logic       decide;

  assign decide = searching && timer == 6'(STEP - 1);

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      searching <= 1'b0;
      timer     <= '0;
      step      <= '0;
      code      <= MIDDLE;
      done      <= 1'b0;
      fail      <= 1'b0;
    end else if (!run) begin
      searching <= 1'b0;
      timer     <= '0;
      done      <= 1'b0;
    end else begin
      done <= 1'b0;

      // Begin at the middle code
      if (!searching && !done) begin
        searching <= 1'b1;
        code      <= MIDDLE;
        step      <= '0;
        fail      <= 1'b0;
      end else if (searching) begin
        timer <= decide ? '0 : timer + 1'b1;
      end

      // A duty above half clears the bit under trial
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
