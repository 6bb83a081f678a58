// Register block on clk_ref: control, status, codes with their override, flips and error counts.
`timescale 1ns/1ps

module regs #(
  parameter int unsigned LANES = 16   // at most 16
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,

  // bus
  input  logic                   reg_en_i,
  input  logic                   reg_we_i,
  input  logic [7:0]             reg_addr_i,
  input  logic [31:0]            reg_wdata_i,
  output logic [31:0]            reg_rdata_o,

  // control
  output logic                   start_o,
  output logic                   restart_o,
  output logic                   override_o,
  output logic [LANES-1:0][4:0]  override_deskew_o,
  output logic [LANES-1:0][5:0]  override_trim_even_o,
  output logic [LANES-1:0][5:0]  override_trim_odd_o,

  // status
  input  logic [2:0]             state_i,
  input  logic                   done_i,
  input  logic                   fail_i,
  input  logic [3:0]             fail_reason_i,
  input  logic [3:0]             fail_bit_i,
  input  logic                   fail_sampler_i,
  input  logic [2:0]             fail_state_i,
  input  logic                   mission_qsel_i,
  input  logic [1:0]             mission_cd_i,
  input  logic [4:0]             held_count_i,
  input  logic [LANES-1:0]       bit_ok_i,
  input  logic [LANES-1:0]       skew_range_i,
  input  logic [LANES-1:0]       offset_range_even_i,
  input  logic [LANES-1:0]       offset_range_odd_i,
  input  logic [LANES-1:0]       align_fail_i,
  input  logic [LANES-1:0]       verify_fail_i,

  // per lane
  input  logic [LANES-1:0][4:0]  deskew_code_i,
  input  logic [LANES-1:0][5:0]  trim_even_i,
  input  logic [LANES-1:0][5:0]  trim_odd_i,
  input  logic [LANES-1:0][3:0]  rotation_i,
  input  logic [LANES-1:0][4:0]  flip_even_i,
  input  logic [LANES-1:0]       flip_even_valid_i,
  input  logic [LANES-1:0][4:0]  flip_odd_i,
  input  logic [LANES-1:0]       flip_odd_valid_i,
  input  logic [LANES-1:0][4:0]  trained_code_i,
  input  logic [LANES-1:0][15:0] errors_i
);

  // ADDRESS MAP
  localparam logic [7:0] AddrCtrl        = 8'h00;
  localparam logic [7:0] AddrStatus      = 8'h04;
  localparam logic [7:0] AddrSetting     = 8'h08;
  localparam logic [7:0] AddrBitOk       = 8'h0C;
  localparam logic [7:0] AddrSkewRange   = 8'h10;
  localparam logic [7:0] AddrOffsetRange = 8'h14;
  localparam logic [7:0] AddrLinkFail    = 8'h18;
  localparam logic [1:0] BlockLaneCodes  = 2'd1;  // 0x40 + 4 * lane
  localparam logic [1:0] BlockLaneFlips  = 2'd2;  // 0x80 + 4 * lane
  localparam logic [1:0] BlockLaneErrors = 2'd3;  // 0xC0 + 4 * lane

  localparam logic [4:0] ResetDeskew = 5'd0;
  localparam logic [5:0] ResetTrim   = 6'd32;

  logic [1:0]  block;
  logic [3:0]  lane;
  logic        write;
  logic        read;

  assign block = reg_addr_i[7:6];
  assign lane  = reg_addr_i[5:2];
  assign write = reg_en_i && reg_we_i;
  assign read  = reg_en_i && !reg_we_i;

  // WRITES
  logic                  start_q;
  logic                  restart_q;
  logic                  override_q;
  logic [LANES-1:0][4:0] override_deskew_q;
  logic [LANES-1:0][5:0] override_trim_even_q;
  logic [LANES-1:0][5:0] override_trim_odd_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q              <= 1'b0;
      restart_q            <= 1'b0;
      override_q           <= 1'b0;
      override_deskew_q    <= {LANES{ResetDeskew}};
      override_trim_even_q <= {LANES{ResetTrim}};
      override_trim_odd_q  <= {LANES{ResetTrim}};
    end else begin
      start_q   <= write && (reg_addr_i == AddrCtrl) && reg_wdata_i[0];
      restart_q <= write && (reg_addr_i == AddrCtrl) && reg_wdata_i[2];
      if (write && (reg_addr_i == AddrCtrl)) begin
        override_q <= reg_wdata_i[1];
      end
      if (write && (block == BlockLaneCodes) && (32'(lane) < LANES)) begin
        override_deskew_q[lane]    <= reg_wdata_i[4:0];
        override_trim_even_q[lane] <= reg_wdata_i[13:8];
        override_trim_odd_q[lane]  <= reg_wdata_i[21:16];
      end
    end
  end

  // READS
  logic [31:0] read_data;
  logic [15:0] bit_ok;
  logic [15:0] skew_range;
  logic [15:0] offset_range_even;
  logic [15:0] offset_range_odd;
  logic [15:0] align_fail;
  logic [15:0] verify_fail;

  assign bit_ok            = 16'(bit_ok_i);
  assign skew_range        = 16'(skew_range_i);
  assign offset_range_even = 16'(offset_range_even_i);
  assign offset_range_odd  = 16'(offset_range_odd_i);
  assign align_fail        = 16'(align_fail_i);
  assign verify_fail       = 16'(verify_fail_i);

  always_comb begin
    read_data = '0;
    if (block == 2'd0) begin
      case (reg_addr_i)
        AddrCtrl: begin
          read_data[1] = override_q;
        end
        AddrStatus: begin
          read_data[2:0]   = state_i;
          read_data[4]     = done_i;
          read_data[5]     = fail_i;
          read_data[11:8]  = fail_reason_i;
          read_data[19:16] = fail_bit_i;
          read_data[20]    = fail_sampler_i;
          read_data[26:24] = fail_state_i;
        end
        AddrSetting: begin
          read_data[0]    = mission_qsel_i;
          read_data[2:1]  = mission_cd_i;
          read_data[12:8] = held_count_i;
        end
        AddrBitOk:       read_data[15:0] = bit_ok;
        AddrSkewRange:   read_data[15:0] = skew_range;
        AddrOffsetRange: read_data = {offset_range_odd, offset_range_even};
        AddrLinkFail:    read_data = {verify_fail, align_fail};
        default: ;
      endcase
    end else if (32'(lane) < LANES) begin
      case (block)
        BlockLaneCodes: begin
          read_data[4:0]   = deskew_code_i[lane];
          read_data[13:8]  = trim_even_i[lane];
          read_data[21:16] = trim_odd_i[lane];
          read_data[27:24] = rotation_i[lane];
        end
        BlockLaneFlips: begin
          read_data[4:0]   = flip_even_i[lane];
          read_data[5]     = flip_even_valid_i[lane];
          read_data[12:8]  = flip_odd_i[lane];
          read_data[13]    = flip_odd_valid_i[lane];
          read_data[20:16] = trained_code_i[lane];
        end
        BlockLaneErrors: begin
          read_data[15:0] = errors_i[lane];
        end
        default: ;
      endcase
    end
  end

  logic [31:0] rdata_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else if (read) begin
      rdata_q <= read_data;
    end
  end

  assign start_o              = start_q;
  assign restart_o            = restart_q;
  assign override_o           = override_q;
  assign override_deskew_o    = override_deskew_q;
  assign override_trim_even_o = override_trim_even_q;
  assign override_trim_odd_o  = override_trim_odd_q;
  assign reg_rdata_o          = rdata_q;

endmodule
