// Lock and loss-of-lock detection

module lock_detect #(
    parameter int WINDOW  = 32,
    parameter int TIMEOUT = 512
) (
    input  logic       clock,
    input  logic       reset,
    input  logic       run,
    input  logic [7:0] count,
    output logic       locked,
    output logic       timeout
);

  localparam int WINDOWS = 4;
  localparam int TIMER_BITS = $clog2(WINDOW);
  localparam int WAITED_BITS = $clog2(TIMEOUT);
  localparam int WINDOWS_BITS = $clog2(WINDOWS);

  logic                    started;
  logic [TIMER_BITS-1:0]   timer;
  logic [WAITED_BITS-1:0]  waited;
  logic [WINDOWS_BITS-1:0] windows;
  logic [7:0]              start, edges;
  logic signed [9:0]       error;
  logic signed [9:0]       errors[WINDOWS];
  logic signed [11:0]      total;
  logic                    window_end, full, steady;

  assign edges = count - start;
  assign error = $signed({2'b00, edges}) - 10'sd32;
  assign window_end = started && timer == TIMER_BITS'(WINDOW - 1);

  // Sum the errors of the last four windows, this one included
  assign total = 12'(error) + 12'(errors[0]) + 12'(errors[1]) + 12'(errors[2]);
  assign full = windows >= WINDOWS_BITS'(WINDOWS - 1);
  assign steady = total >= -12'sd1 && total <= 12'sd1;

  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      started <= 1'b0;
      timer   <= '0;
      waited  <= '0;
      windows <= '0;
      start   <= '0;
      errors[0] <= '0;
      errors[1] <= '0;
      errors[2] <= '0;
      locked  <= 1'b0;
      timeout <= 1'b0;
    end else if (!run) begin
      started <= 1'b0;
      timer   <= '0;
      waited  <= '0;
      windows <= '0;
      locked  <= 1'b0;
      timeout <= 1'b0;
    end else begin

      // Open the first window
      if (!started) begin
        started <= 1'b1;
        start   <= count;
      end else begin
        timer <= window_end ? '0 : timer + 1'b1;
      end

      // Give up after the timeout without lock
      if (!locked && !timeout) begin
        if (waited == WAITED_BITS'(TIMEOUT - 1)) timeout <= 1'b1;
        else waited <= waited + 1'b1;
      end

      // Close a window and judge the last four
      if (window_end) begin
        start     <= count;
        errors[0] <= error;
        errors[1] <= errors[0];
        errors[2] <= errors[1];
        if (!full) windows <= windows + 1'b1;
        if (full && steady && !timeout) locked <= 1'b1;
        else if (!steady) locked <= 1'b0;
      end
    end
  end

endmodule
