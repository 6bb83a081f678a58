// RX data lane: falling-edge capture of rx_deser, word assembly, rotation and PRBS7 check.
`timescale 1ns/1ps

module rx_lane (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  r_i,              // r_i[0] first in time
  input  logic        strobe_i,         // a word is taken at the end of this cycle
  input  logic [3:0]  rotation_i,       // quasi-static, from clk_ref
  input  logic        check_start_i,
  input  logic        check_count_i,
  output logic [7:0]  r_o,
  output logic [15:0] match_o,          // alignment word at each rotation, for this strobe
  output logic [15:0] word_o,
  output logic        word_valid_o,
  output logic [15:0] errors_o
);

  localparam logic [15:0] AlignWord = 16'h00FF;

  // CAPTURE
  // rx_deser's outputs move about 220 ps after the rising edge of ck200, which races the clock
  // tree, so r is taken on the falling edge and used on the next rising edge.
  logic [7:0] r_q;

  always_ff @(negedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      r_q <= '0;
    end else begin
      r_q <= r_i;
    end
  end

  // HISTORY
  // This word and the three before it, the oldest in bits 7:0, so a rotation of 0 to 15 may
  // take its word across two or three received words.
  logic [23:0] history_q;
  logic [31:0] history;
  logic [15:0] word;

  assign history = {r_q, history_q};
  assign word    = history[{1'b0, rotation_i} +: 16];

  always_comb begin
    for (int rotation = 0; rotation < 16; rotation++) begin
      match_o[rotation] = (history[rotation +: 16] == AlignWord);
    end
  end

  // MISSION WORD
  logic [15:0] word_q;
  logic        word_valid_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q    <= '0;
      word_q       <= '0;
      word_valid_q <= 1'b0;
    end else begin
      history_q    <= history[31:8];
      word_valid_q <= strobe_i;
      if (strobe_i) begin
        word_q <= word;
      end
    end
  end

  // PRBS7 CHECK
  logic [15:0] error_bits;
  logic        error_valid;
  logic [15:0] errors_q;
  logic [4:0]  error_count;
  logic [16:0] errors_sum;

  prbs7_check #(
    .WIDTH (16)
  ) u_check (
    .clk_i         (clk_i),
    .rst_ni        (rst_ni),
    .valid_i       (strobe_i),
    .start_i       (check_start_i),
    .bits_i        (word),
    .error_o       (error_bits),
    .error_valid_o (error_valid)
  );

  always_comb begin
    error_count = '0;
    for (int i = 0; i < 16; i++) begin
      error_count = error_count + 5'(error_bits[i]);
    end
  end

  assign errors_sum = {1'b0, errors_q} + 17'(error_count);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q <= '0;
    end else if (check_start_i) begin
      errors_q <= '0;
    end else if (check_count_i && error_valid) begin
      errors_q <= errors_sum[16] ? 16'hFFFF : errors_sum[15:0];
    end
  end

  assign r_o          = r_q;
  assign word_o       = word_q;
  assign word_valid_o = word_valid_q;
  assign errors_o     = errors_q;

endmodule
