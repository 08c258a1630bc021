// Register block

module registers (
    input  logic        clock,
    input  logic        reset,
    input  logic [2:0]  address,
    input  logic        write_enable,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] write_data,
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] read_data,

    output logic       enable,
    output logic       spread,
    output logic       restart,
    output logic       trim_enable,
    output logic       trim_track,
    output logic       band_override,
    output logic       closed_start,
    output logic [4:0] band_value,
    output logic [5:0] trim_value,
    output logic       hold_enable,
    output logic [9:0] hold_count,

    input logic       locked,
    input logic       ready,
    input logic       cal_fail,
    input logic       trim_fail,
    input logic [3:0] losses,
    input logic [3:0] state,
    input logic [4:0] band_found,
    input logic [5:0] trim_found
);

  localparam logic [2:0] CONTROL = 3'd0;
  localparam logic [2:0] STATUS = 3'd1;
  localparam logic [2:0] BAND = 3'd2;
  localparam logic [2:0] TRIM = 3'd3;
  localparam logic [2:0] PROFILE = 3'd4;

  // Write, with restart as a one-cycle pulse
  always_ff @(posedge clock or posedge reset) begin
    if (reset) begin
      enable        <= 1'b1;
      spread        <= 1'b1;
      restart       <= 1'b0;
      trim_enable   <= 1'b1;
      trim_track    <= 1'b1;
      band_override <= 1'b0;
      closed_start  <= 1'b0;
      band_value    <= 5'd16;
      trim_value    <= 6'd32;
      hold_enable   <= 1'b0;
      hold_count    <= 10'd0;
    end else begin
      restart <= 1'b0;
      if (write_enable) begin
        case (address)
          CONTROL: begin
            enable        <= write_data[0];
            spread        <= write_data[1];
            restart       <= write_data[2];
            trim_enable   <= write_data[3];
            band_override <= write_data[4];
            closed_start  <= write_data[5];
            trim_track    <= write_data[6];
          end
          BAND: band_value <= write_data[4:0];
          TRIM: trim_value <= write_data[5:0];
          PROFILE: begin
            hold_count  <= write_data[9:0];
            hold_enable <= write_data[15];
          end
          default: ;
        endcase
      end
    end
  end

  // Read
  always_comb begin
    case (address)
      CONTROL: read_data = {9'd0, trim_track, closed_start, band_override, trim_enable, 1'b0, spread, enable};
      STATUS:  read_data = {4'd0, state, losses, trim_fail, cal_fail, ready, locked};
      BAND:    read_data = {3'd0, band_found, 3'd0, band_value};
      TRIM:    read_data = {2'd0, trim_found, 2'd0, trim_value};
      PROFILE: read_data = {hold_enable, 5'd0, hold_count};
      default: read_data = '0;
    endcase
  end

endmodule
