// Reset test: every input at a known value, both resets pulsed, then every output port checked for X or Z.
`timescale 1ns/1ps

module reset_tb;

  localparam int LANES = 16;

  // CLOCKS
  logic ck200_tx = 1'b0;
  logic ck200    = 1'b0;
  logic clk_ref  = 1'b0;

  always #2.5 ck200_tx = !ck200_tx;
  always #2.5 ck200    = !ck200;
  always #5   clk_ref  = !clk_ref;

  // INPUTS
  logic                   rst_tx_n   = 1'b0;
  logic                   rst_n      = 1'b0;
  logic [LANES-1:0][15:0] tx_word    = '0;
  logic [2:0]             tx_pattern = '0;
  logic                   tx_data_en = 1'b0;
  logic                   tx_vreg_en = 1'b0;
  logic [LANES-1:0][7:0]  rx_r       = '0;
  logic                   mode_ready = 1'b0;
  logic                   reg_en     = 1'b0;
  logic                   reg_we     = 1'b0;
  logic [7:0]             reg_addr   = '0;
  logic [31:0]            reg_wdata  = '0;

  // OUTPUTS
  logic                   tx_word_take;
  logic [LANES-1:0][7:0]  tx_d;
  logic [LANES-1:0]       tx_drv_en;
  logic [LANES-1:0]       tx_vreg_en_out;
  logic [LANES-1:0][15:0] rx_word;
  logic                   rx_word_valid;
  logic [LANES-1:0][4:0]  dsk_code;
  logic [LANES-1:0][5:0]  trim_even;
  logic [LANES-1:0][5:0]  trim_odd;
  logic                   mode_req;
  logic [2:0]             mode_pattern;
  logic                   mode_data_en;
  logic                   mode_vreg_en;
  logic                   mode_clk_en;
  logic                   mode_qsel;
  logic [1:0]             mode_cd;
  logic [31:0]            reg_rdata;
  logic                   train_done;
  logic                   train_fail;
  logic                   meas_active;

  slice_logic u_dut (.*);

  int unknown_outputs = 0;

  task automatic check(input string name, input logic unknown);
    if (unknown) begin
      $display("unknown output: %s", name);
      unknown_outputs++;
    end
  endtask

  // SEQUENCE
  initial begin
    repeat (4) @(posedge clk_ref);
    #1;
    rst_n    = 1'b1;
    rst_tx_n = 1'b1;
    repeat (50) @(posedge clk_ref);
    #1;

    check("tx_word_take", $isunknown(tx_word_take));
    check("tx_d", $isunknown(tx_d));
    check("tx_drv_en", $isunknown(tx_drv_en));
    check("tx_vreg_en_out", $isunknown(tx_vreg_en_out));
    check("rx_word", $isunknown(rx_word));
    check("rx_word_valid", $isunknown(rx_word_valid));
    check("dsk_code", $isunknown(dsk_code));
    check("trim_even", $isunknown(trim_even));
    check("trim_odd", $isunknown(trim_odd));
    check("mode_req", $isunknown(mode_req));
    check("mode_pattern", $isunknown(mode_pattern));
    check("mode_data_en", $isunknown(mode_data_en));
    check("mode_vreg_en", $isunknown(mode_vreg_en));
    check("mode_clk_en", $isunknown(mode_clk_en));
    check("mode_qsel", $isunknown(mode_qsel));
    check("mode_cd", $isunknown(mode_cd));
    check("reg_rdata", $isunknown(reg_rdata));
    check("train_done", $isunknown(train_done));
    check("train_fail", $isunknown(train_fail));
    check("meas_active", $isunknown(meas_active));

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
