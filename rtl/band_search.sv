// Band search

module band_search #(
    parameter int SETTLE = 8,
    parameter int WINDOW = 64,
    parameter int MARGIN = 2
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       run,
    input  logic [7:0] count,
    output logic [4:0] code,
    output logic       done,
    output logic       fail
);

  localparam logic [7:0] TARGET = 8'(WINDOW);
  localparam logic [4:0] MIDDLE = 5'b10000;
  localparam logic [2:0] LAST = 3'd5;
  localparam int TIMER_BITS = $clog2(SETTLE > WINDOW ? SETTLE : WINDOW);

  typedef enum logic [1:0] {
    WAIT,
    SETTLING,
    COUNTING
  } phase_t;

  phase_t     phase;
  logic [TIMER_BITS-1:0] timer;
  logic [2:0] step;
  logic [7:0] start, edges;
  logic       fast, slow_end, fast_end;

  assign edges = count - start;

  // A higher code adds capacitance, so a fast ring keeps its bit
  assign fast = edges >= TARGET;
  assign slow_end = code == 5'd0 && edges < TARGET - 8'(MARGIN);
  assign fast_end = code == 5'd31 && edges > TARGET + 8'(MARGIN);

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      phase <= WAIT;
      timer <= '0;
      step  <= '0;
      start <= '0;
      code  <= MIDDLE;
      done  <= 1'b0;
      fail  <= 1'b0;
    end else if (!run) begin
      phase <= WAIT;
      timer <= '0;
      done  <= 1'b0;
    end else begin
      done <= 1'b0;
      case (phase)

        // Begin at the middle code
        WAIT: begin
          if (!done) begin
            code  <= MIDDLE;
            step  <= '0;
            fail  <= 1'b0;
            phase <= SETTLING;
          end
        end

        // Let the ring follow the new code
        SETTLING: begin
          if (timer == TIMER_BITS'(SETTLE - 1)) begin
            timer <= '0;
            start <= count;
            phase <= COUNTING;
          end else begin
            timer <= timer + 1'b1;
          end
        end

        // Decide one bit, or judge the chosen code on the sixth count
        COUNTING: begin
          if (timer == TIMER_BITS'(WINDOW - 1)) begin
            timer <= '0;
            if (step == LAST) begin
              fail  <= slow_end || fast_end;
              done  <= 1'b1;
              phase <= WAIT;
            end else begin
              if (!fast) code[3'd4-step] <= 1'b0;
              if (step != 3'd4) code[3'd3-step] <= 1'b1;
              step  <= step + 1'b1;
              phase <= SETTLING;
            end
          end else begin
            timer <= timer + 1'b1;
          end
        end

        default: phase <= WAIT;
      endcase
    end
  end

endmodule
