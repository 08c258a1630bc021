// Start-up sequencer

module sequencer #(
    parameter int BIAS_CYCLES   = 32,
    parameter int PRESET_CYCLES = 64,
    parameter int RESTARTS      = 2
) (
    input logic clock,
    input logic reset,

    input logic enable,
    input logic spread,
    input logic restart,
    input logic trim_enable,
    input logic trim_track,
    input logic band_override,
    input logic closed_start,

    input logic search_done,
    input logic search_fail,
    input logic locked_now,
    input logic lock_timeout,
    input logic trim_done,
    input logic trim_failed,
    input logic trim_overrun,

    output logic       search_run,
    output logic       detect_run,
    output logic       trim_run,
    output logic       track_run,
    output logic       spread_on,
    output logic       bias_en,
    output logic       settle,
    output logic       preset,
    output logic       loop_en,
    output logic       locked,
    output logic       ready,
    output logic       cal_fail,
    output logic       trim_fail,
    output logic [3:0] losses,
    output logic [3:0] state_code
);

  typedef enum logic [3:0] {
    IDLE      = 4'd0,
    BIAS      = 4'd1,
    PRESET    = 4'd2,
    SEARCH    = 4'd3,
    ACQUIRE   = 4'd4,
    TRIM      = 4'd5,
    READY     = 4'd6,
    FAILED    = 4'd7
  } state_t;

  localparam int LONGEST = BIAS_CYCLES > PRESET_CYCLES ? BIAS_CYCLES : PRESET_CYCLES;
  localparam int TIMER_BITS = $clog2(LONGEST);

  state_t                state, next;
  logic [TIMER_BITS-1:0] timer;
  logic [1:0]            restarts;
  logic                  timer_end, closed_now, lost, trim_fail_next;

  assign state_code = state;
  assign closed_now = band_override && closed_start;
  assign lost = (state == TRIM || state == READY) && !locked_now;

  // Judge the trim once its search ends or its tracking overruns a limit, and forget it at each new lock
  always_comb begin
    trim_fail_next = trim_fail;
    if (!enable || restart || (state == ACQUIRE && locked_now)) trim_fail_next = 1'b0;
    else if (state == TRIM && trim_done && !lost) trim_fail_next = trim_failed;
    else if (state == READY && trim_overrun && !lost) trim_fail_next = 1'b1;
  end

  always_comb begin
    case (state)
      BIAS:    timer_end = timer == TIMER_BITS'(BIAS_CYCLES - 1);
      PRESET:  timer_end = timer == TIMER_BITS'(PRESET_CYCLES - 1);
      default: timer_end = 1'b0;
    endcase
  end

  // Choose the next state
  always_comb begin
    next = state;
    if (!enable) begin
      next = IDLE;
    end else if (restart) begin
      if (closed_now) next = ACQUIRE;
      else next = BIAS;
    end else begin
      case (state)
        IDLE: next = BIAS;
        BIAS: if (timer_end) next = PRESET;
        PRESET: begin
          if (timer_end && band_override) next = ACQUIRE;
          else if (timer_end) next = SEARCH;
        end
        SEARCH: begin
          if (search_done && search_fail) next = FAILED;
          else if (search_done) next = ACQUIRE;
        end
        ACQUIRE: begin
          if (locked_now && trim_enable) next = TRIM;
          else if (locked_now) next = READY;
          else if (lock_timeout && restarts == 2'(RESTARTS)) next = FAILED;
          else if (lock_timeout) next = PRESET;
        end
        TRIM: begin
          if (lost) next = PRESET;
          else if (trim_done) next = READY;
        end
        READY: if (lost) next = PRESET;
        FAILED:  next = FAILED;
        default: next = IDLE;
      endcase
    end
  end

  // Step the state, its timer and the counts
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      state     <= IDLE;
      timer     <= '0;
      restarts  <= '0;
      losses    <= '0;
      cal_fail  <= 1'b0;
      trim_fail <= 1'b0;
    end else begin
      state     <= next;
      trim_fail <= trim_fail_next;
      timer     <= (next != state || restart) ? '0 : timer + 1'b1;

      if (!enable || restart) begin
        restarts <= '0;
        losses   <= '0;
        cal_fail <= 1'b0;
      end else begin
        if (state == ACQUIRE && next == PRESET) restarts <= restarts + 1'b1;
        if (state == ACQUIRE && locked_now) restarts <= '0;
        if (lost && losses != 4'd15) losses <= losses + 1'b1;
        if (next == FAILED && state != FAILED) cal_fail <= 1'b1;
      end
    end
  end

  assign search_run = state == SEARCH;
  assign detect_run = state == ACQUIRE || state == TRIM || state == READY;
  assign trim_run = state == TRIM;
  assign track_run = state == READY && !lost && trim_enable && trim_track && !trim_fail;

  // Register the analog controls from the next state
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      bias_en   <= 1'b0;
      settle    <= 1'b1;
      loop_en   <= 1'b0;
      spread_on <= 1'b0;
      locked    <= 1'b0;
      ready     <= 1'b0;
    end else begin
      bias_en   <= next != IDLE;
      settle    <= next == IDLE || next == BIAS || next == PRESET;
      loop_en   <= next == ACQUIRE || next == TRIM || next == READY;
      spread_on <= spread && (next == TRIM || next == READY);
      locked    <= next == TRIM || next == READY;
      ready     <= next == READY && !trim_fail_next;
    end
  end

  // Take preset from the loop_en register, whose complement it always is
  assign preset = !loop_en;

endmodule
