// TX data lane: 16-bit words at 100 MHz out as 8-bit halves at 200 MHz, or a training pattern.
`timescale 1ns/1ps

module tx_lane #(
  parameter logic [6:0] PRBS_SEED = 7'h01
) (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [15:0] word_i,
  input  logic [2:0]  pattern_i,     // static, written by the sideband
  input  logic        data_en_i,
  input  logic        vreg_en_i,
  output logic        word_take_o,
  output logic [7:0]  d_o,           // d_o[0] goes first on the line
  output logic        drv_en_o,
  output logic        vreg_en_o
);

  localparam logic [2:0] PatternData  = 3'd0;
  localparam logic [2:0] PatternPrbs  = 3'd1;
  localparam logic [2:0] PatternClock = 3'd2;
  localparam logic [2:0] PatternAlign = 3'd3;
  localparam logic [2:0] PatternIdle  = 3'd4;

  logic       take_q;        // word_i is taken at the end of this cycle
  logic [7:0] high_byte_q;
  logic [7:0] prbs_bits;
  logic [7:0] low_byte;
  logic [7:0] d_d;
  logic [7:0] d_q;
  logic       drv_en_q;
  logic       vreg_en_q;

  prbs7_gen #(
    .WIDTH (8),
    .SEED  (PRBS_SEED)
  ) u_prbs (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .bits_o (prbs_bits)
  );

  assign low_byte = word_i[7:0];

  // PATTERN SELECT
  always_comb begin
    case (pattern_i)
      PatternData:  d_d = take_q ? low_byte : high_byte_q;
      PatternPrbs:  d_d = prbs_bits;
      PatternClock: d_d = 8'b0101_0101;
      PatternAlign: d_d = take_q ? 8'hFF : 8'h00;
      default:      d_d = 8'h00;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      take_q      <= 1'b1;
      high_byte_q <= '0;
      d_q         <= '0;
      drv_en_q    <= 1'b0;
      vreg_en_q   <= 1'b0;
    end else begin
      take_q <= !take_q;
      if (take_q) begin
        high_byte_q <= word_i[15:8];
      end
      d_q       <= d_d;
      drv_en_q  <= data_en_i && (pattern_i != PatternIdle);
      vreg_en_q <= vreg_en_i;
    end
  end

  assign word_take_o = take_q;
  assign d_o         = d_q;
  assign drv_en_o    = drv_en_q;
  assign vreg_en_o   = vreg_en_q;

endmodule
