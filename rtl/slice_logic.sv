// Slice logic: TX lanes on ck200_tx, RX capture on ck200, training and registers on clk_ref.
`timescale 1ns/1ps

module slice_logic #(
  parameter int unsigned LANES               = 16,
  parameter int unsigned SAMPLE_WORDS        = 16,
  parameter int unsigned SETTLE_CYCLES       = 32,
  parameter int unsigned STEP_SETTLE_CYCLES  = 2,
  parameter int unsigned MODE_TIMEOUT_CYCLES = 4096,
  parameter int unsigned CLOCK_LOST_CYCLES   = 16,
  parameter int unsigned ALIGN_STROBES       = 8,
  parameter int unsigned VERIFY_WORDS        = 64,

  // STATE TIME-OUTS
  // With a sideband that answers in 0.1 to 1 us the states last about 100 (RESET), 130
  // (OFFSET), 5100 (DESKEW), 70 (ALIGN) and 240 (VERIFY) clk_ref cycles. Each time-out is
  // about four times that or more, and never under the mode time-outs that the state's
  // requests can spend, so that a silent sideband ends in MODE_TIMEOUT.
  parameter int unsigned RESET_TIMEOUT_CYCLES  = 2 * MODE_TIMEOUT_CYCLES + 1024,
  parameter int unsigned OFFSET_TIMEOUT_CYCLES = 1024,
  parameter int unsigned DESKEW_TIMEOUT_CYCLES = 6 * MODE_TIMEOUT_CYCLES,
  parameter int unsigned ALIGN_TIMEOUT_CYCLES  = 2 * MODE_TIMEOUT_CYCLES + 1024,
  parameter int unsigned VERIFY_TIMEOUT_CYCLES = 4 * MODE_TIMEOUT_CYCLES + 1024
) (
  // TX
  input  logic                   ck200_tx,
  input  logic                   rst_tx_n,
  input  logic [LANES-1:0][15:0] tx_word,
  output logic                   tx_word_take,
  input  logic [2:0]             tx_pattern,
  input  logic                   tx_data_en,
  input  logic                   tx_vreg_en,
  output logic [LANES-1:0][7:0]  tx_d,
  output logic [LANES-1:0]       tx_drv_en,
  output logic [LANES-1:0]       tx_vreg_en_out,

  // RX
  input  logic                   ck200,
  input  logic                   clk_ref,
  input  logic                   rst_n,
  input  logic [LANES-1:0][7:0]  rx_r,
  output logic [LANES-1:0][15:0] rx_word,
  output logic                   rx_word_valid,
  output logic [LANES-1:0][4:0]  dsk_code,
  output logic [LANES-1:0][5:0]  trim_even,
  output logic [LANES-1:0][5:0]  trim_odd,

  // TX mode handshake
  output logic                   mode_req,
  output logic [2:0]             mode_pattern,
  output logic                   mode_data_en,
  output logic                   mode_vreg_en,
  output logic                   mode_clk_en,
  output logic                   mode_qsel,
  output logic [1:0]             mode_cd,
  input  logic                   mode_ready,

  // register bus
  input  logic                   reg_en,
  input  logic                   reg_we,
  input  logic [7:0]             reg_addr,
  input  logic [31:0]            reg_wdata,
  output logic [31:0]            reg_rdata,

  output logic                   train_done,
  output logic                   train_fail,
  output logic                   meas_active
);

  // TX HALF
  logic             rst_tx_sync_n;
  logic             data_en_sync;
  logic             vreg_en_sync;
  logic [LANES-1:0] word_take;

  reset_sync u_tx_reset (
    .clk_i  (ck200_tx),
    .rst_ni (rst_tx_n),
    .rst_no (rst_tx_sync_n)
  );

  // The sideband writes the TX mode at any time. The pattern is a quasi-static bus, and a word
  // sent while it changes falls inside the RX settling wait.
  sync_2ff u_data_en_sync (
    .clk_i  (ck200_tx),
    .rst_ni (rst_tx_sync_n),
    .d_i    (tx_data_en),
    .q_o    (data_en_sync)
  );

  sync_2ff u_vreg_en_sync (
    .clk_i  (ck200_tx),
    .rst_ni (rst_tx_sync_n),
    .d_i    (tx_vreg_en),
    .q_o    (vreg_en_sync)
  );

  for (genvar lane = 0; lane < LANES; lane++) begin : g_tx_lane
    tx_lane #(
      .PRBS_SEED (7'(lane + 1))
    ) u_tx_lane (
      .clk_i       (ck200_tx),
      .rst_ni      (rst_tx_sync_n),
      .word_i      (tx_word[lane]),
      .pattern_i   (tx_pattern),
      .data_en_i   (data_en_sync),
      .vreg_en_i   (vreg_en_sync),
      .word_take_o (word_take[lane]),
      .d_o         (tx_d[lane]),
      .drv_en_o    (tx_drv_en[lane]),
      .vreg_en_o   (tx_vreg_en_out[lane])
    );
  end

  // every lane takes its word on the same cycle
  assign tx_word_take = word_take[0];

  // RX WORD CLOCK DOMAIN
  logic                   rst_rx_sync_n;
  logic                   strobe_q;
  logic [LANES-1:0][7:0]  captured;
  logic [LANES-1:0][15:0] match;
  logic [LANES-1:0]       word_valid;
  logic [LANES-1:0][15:0] lane_errors;
  logic [LANES-1:0][3:0]  rotation;
  logic                   check_start;
  logic                   check_count;
  logic                   meas_req;
  logic [1:0]             meas_kind;
  logic                   meas_done;
  logic [LANES-1:0][6:0]  ones_even;
  logic [LANES-1:0][6:0]  ones_odd;
  logic [LANES-1:0]       locked;
  logic [LANES-1:0][3:0]  found_rotation;

  reset_sync u_rx_reset (
    .clk_i  (ck200),
    .rst_ni (rst_n),
    .rst_no (rst_rx_sync_n)
  );

  // 100 MHz word strobe, shared by every lane and the measurement engine
  always_ff @(posedge ck200 or negedge rst_rx_sync_n) begin
    if (!rst_rx_sync_n) begin
      strobe_q <= 1'b0;
    end else begin
      strobe_q <= !strobe_q;
    end
  end

  for (genvar lane = 0; lane < LANES; lane++) begin : g_rx_lane
    rx_lane u_rx_lane (
      .clk_i         (ck200),
      .rst_ni        (rst_rx_sync_n),
      .r_i           (rx_r[lane]),
      .strobe_i      (strobe_q),
      .rotation_i    (rotation[lane]),
      .check_start_i (check_start),
      .check_count_i (check_count),
      .r_o           (captured[lane]),
      .match_o       (match[lane]),
      .word_o        (rx_word[lane]),
      .word_valid_o  (word_valid[lane]),
      .errors_o      (lane_errors[lane])
    );
  end

  assign rx_word_valid = word_valid[0];

  sample_counter #(
    .LANES         (LANES),
    .SAMPLE_WORDS  (SAMPLE_WORDS),
    .ALIGN_STROBES (ALIGN_STROBES),
    .VERIFY_WORDS  (VERIFY_WORDS)
  ) u_sample_counter (
    .clk_i         (ck200),
    .rst_ni        (rst_rx_sync_n),
    .req_i         (meas_req),
    .kind_i        (meas_kind),
    .strobe_i      (strobe_q),
    .r_i           (captured),
    .match_i       (match),
    .done_o        (meas_done),
    .ones_even_o   (ones_even),
    .ones_odd_o    (ones_odd),
    .locked_o      (locked),
    .rotation_o    (found_rotation),
    .check_start_o (check_start),
    .check_count_o (check_count),
    .active_o      (meas_active)
  );

  // REFERENCE CLOCK DOMAIN
  logic rst_ref_sync_n;
  logic clock_alive;

  reset_sync u_ref_reset (
    .clk_i  (clk_ref),
    .rst_ni (rst_n),
    .rst_no (rst_ref_sync_n)
  );

  clock_monitor #(
    .CLOCK_LOST_CYCLES (CLOCK_LOST_CYCLES)
  ) u_clock_monitor (
    .ck200_i      (ck200),
    .rst_ck200_ni (rst_rx_sync_n),
    .clk_ref_i    (clk_ref),
    .rst_ref_ni   (rst_ref_sync_n),
    .alive_o      (clock_alive)
  );

  // training
  logic                   start;
  logic                   restart;
  logic                   abort;
  logic                   meas_result;
  logic                   offset_start;
  logic                   offset_meas_start;
  logic                   offset_done;
  logic [LANES-1:0]       offset_range_even;
  logic [LANES-1:0]       offset_range_odd;
  logic                   trim_load;
  logic [LANES-1:0][5:0]  trim_load_even;
  logic [LANES-1:0][5:0]  trim_load_odd;
  logic                   deskew_start;
  logic                   deskew_meas_start;
  logic                   deskew_mode_start;
  logic                   deskew_mode_qsel;
  logic [1:0]             deskew_mode_cd;
  logic                   deskew_mode_done;
  logic                   deskew_done;
  logic                   deskew_none_held;
  logic                   deskew_load;
  logic [LANES-1:0][4:0]  deskew_load_code;
  logic                   mission_qsel;
  logic [1:0]             mission_cd;
  logic [4:0]             held_count;
  logic [LANES-1:0]       in_range;
  logic [LANES-1:0]       skew_range;
  logic [LANES-1:0][4:0]  trained_code;
  logic [LANES-1:0][4:0]  flip_even;
  logic [LANES-1:0]       flip_even_valid;
  logic [LANES-1:0][4:0]  flip_odd;
  logic [LANES-1:0]       flip_odd_valid;
  logic [2:0]             state;
  logic [3:0]             fail_reason;
  logic [3:0]             fail_bit;
  logic                   fail_sampler;
  logic [2:0]             fail_state;
  logic [LANES-1:0]       bit_ok;
  logic [LANES-1:0]       align_fail;
  logic [LANES-1:0]       verify_fail;
  logic [LANES-1:0][15:0] errors;

  // codes
  logic                   override;
  logic [LANES-1:0][4:0]  override_deskew;
  logic [LANES-1:0][5:0]  override_trim_even;
  logic [LANES-1:0][5:0]  override_trim_odd;
  logic [LANES-1:0]       deskew_arrived;
  logic [LANES-1:0]       trim_even_arrived;
  logic [LANES-1:0]       trim_odd_arrived;

  train_seq #(
    .LANES                 (LANES),
    .SETTLE_CYCLES         (SETTLE_CYCLES),
    .MODE_TIMEOUT_CYCLES   (MODE_TIMEOUT_CYCLES),
    .RESET_TIMEOUT_CYCLES  (RESET_TIMEOUT_CYCLES),
    .OFFSET_TIMEOUT_CYCLES (OFFSET_TIMEOUT_CYCLES),
    .DESKEW_TIMEOUT_CYCLES (DESKEW_TIMEOUT_CYCLES),
    .ALIGN_TIMEOUT_CYCLES  (ALIGN_TIMEOUT_CYCLES),
    .VERIFY_TIMEOUT_CYCLES (VERIFY_TIMEOUT_CYCLES)
  ) u_train_seq (
    .clk_i               (clk_ref),
    .rst_ni              (rst_ref_sync_n),
    .start_i             (start),
    .restart_i           (restart),
    .mode_req_o          (mode_req),
    .mode_pattern_o      (mode_pattern),
    .mode_data_en_o      (mode_data_en),
    .mode_vreg_en_o      (mode_vreg_en),
    .mode_clk_en_o       (mode_clk_en),
    .mode_qsel_o         (mode_qsel),
    .mode_cd_o           (mode_cd),
    .mode_ready_i        (mode_ready),
    .meas_req_o          (meas_req),
    .meas_kind_o         (meas_kind),
    .meas_done_i         (meas_done),
    .meas_done_o         (meas_result),
    .clock_alive_i       (clock_alive),
    .abort_o             (abort),
    .offset_start_o      (offset_start),
    .offset_meas_start_i (offset_meas_start),
    .offset_done_i       (offset_done),
    .offset_range_even_i (offset_range_even),
    .offset_range_odd_i  (offset_range_odd),
    .deskew_start_o      (deskew_start),
    .deskew_meas_start_i (deskew_meas_start),
    .deskew_mode_start_i (deskew_mode_start),
    .deskew_mode_qsel_i  (deskew_mode_qsel),
    .deskew_mode_cd_i    (deskew_mode_cd),
    .deskew_mode_done_o  (deskew_mode_done),
    .deskew_done_i       (deskew_done),
    .deskew_none_held_i  (deskew_none_held),
    .deskew_in_range_i   (in_range),
    .mission_qsel_i      (mission_qsel),
    .mission_cd_i        (mission_cd),
    .locked_i            (locked),
    .found_rotation_i    (found_rotation),
    .errors_i            (lane_errors),
    .state_o             (state),
    .fail_reason_o       (fail_reason),
    .fail_bit_o          (fail_bit),
    .fail_sampler_o      (fail_sampler),
    .fail_state_o        (fail_state),
    .bit_ok_o            (bit_ok),
    .align_fail_o        (align_fail),
    .verify_fail_o       (verify_fail),
    .rotation_o          (rotation),
    .errors_o            (errors),
    .train_done_o        (train_done),
    .train_fail_o        (train_fail)
  );

  offset_cal #(
    .LANES              (LANES),
    .SAMPLE_WORDS       (SAMPLE_WORDS),
    .STEP_SETTLE_CYCLES (STEP_SETTLE_CYCLES)
  ) u_offset_cal (
    .clk_i        (clk_ref),
    .rst_ni       (rst_ref_sync_n),
    .start_i      (offset_start),
    .abort_i      (abort),
    .meas_start_o (offset_meas_start),
    .meas_done_i  (meas_result),
    .ones_even_i  (ones_even),
    .ones_odd_i   (ones_odd),
    .load_o       (trim_load),
    .load_even_o  (trim_load_even),
    .load_odd_o   (trim_load_odd),
    .arrived_i    ((&trim_even_arrived) && (&trim_odd_arrived)),
    .done_o       (offset_done),
    .range_even_o (offset_range_even),
    .range_odd_o  (offset_range_odd)
  );

  deskew_cal #(
    .LANES              (LANES),
    .SAMPLE_WORDS       (SAMPLE_WORDS),
    .STEP_SETTLE_CYCLES (STEP_SETTLE_CYCLES)
  ) u_deskew_cal (
    .clk_i             (clk_ref),
    .rst_ni            (rst_ref_sync_n),
    .start_i           (deskew_start),
    .abort_i           (abort),
    .mode_start_o      (deskew_mode_start),
    .mode_qsel_o       (deskew_mode_qsel),
    .mode_cd_o         (deskew_mode_cd),
    .mode_done_i       (deskew_mode_done),
    .meas_start_o      (deskew_meas_start),
    .meas_done_i       (meas_result),
    .ones_even_i       (ones_even),
    .ones_odd_i        (ones_odd),
    .load_o            (deskew_load),
    .load_code_o       (deskew_load_code),
    .arrived_i         (&deskew_arrived),
    .done_o            (deskew_done),
    .none_held_o       (deskew_none_held),
    .mission_qsel_o    (mission_qsel),
    .mission_cd_o      (mission_cd),
    .held_count_o      (held_count),
    .in_range_o        (in_range),
    .skew_range_o      (skew_range),
    .code_o            (trained_code),
    .flip_even_o       (flip_even),
    .flip_even_valid_o (flip_even_valid),
    .flip_odd_o        (flip_odd),
    .flip_odd_valid_o  (flip_odd_valid)
  );

  // CODE WALKERS
  for (genvar lane = 0; lane < LANES; lane++) begin : g_codes
    code_walker #(
      .WIDTH      (5),
      .RESET_CODE (5'd0)
    ) u_deskew (
      .clk_i           (clk_ref),
      .rst_ni          (rst_ref_sync_n),
      .load_i          (deskew_load),
      .load_code_i     (deskew_load_code[lane]),
      .freeze_i        (abort),
      .override_i      (override),
      .override_code_i (override_deskew[lane]),
      .code_o          (dsk_code[lane]),
      .arrived_o       (deskew_arrived[lane])
    );

    code_walker #(
      .WIDTH      (6),
      .RESET_CODE (6'd32)
    ) u_trim_even (
      .clk_i           (clk_ref),
      .rst_ni          (rst_ref_sync_n),
      .load_i          (trim_load),
      .load_code_i     (trim_load_even[lane]),
      .freeze_i        (abort),
      .override_i      (override),
      .override_code_i (override_trim_even[lane]),
      .code_o          (trim_even[lane]),
      .arrived_o       (trim_even_arrived[lane])
    );

    code_walker #(
      .WIDTH      (6),
      .RESET_CODE (6'd32)
    ) u_trim_odd (
      .clk_i           (clk_ref),
      .rst_ni          (rst_ref_sync_n),
      .load_i          (trim_load),
      .load_code_i     (trim_load_odd[lane]),
      .freeze_i        (abort),
      .override_i      (override),
      .override_code_i (override_trim_odd[lane]),
      .code_o          (trim_odd[lane]),
      .arrived_o       (trim_odd_arrived[lane])
    );
  end

  // REGISTERS
  regs #(
    .LANES (LANES)
  ) u_regs (
    .clk_i                (clk_ref),
    .rst_ni               (rst_ref_sync_n),
    .reg_en_i             (reg_en),
    .reg_we_i             (reg_we),
    .reg_addr_i           (reg_addr),
    .reg_wdata_i          (reg_wdata),
    .reg_rdata_o          (reg_rdata),
    .start_o              (start),
    .restart_o            (restart),
    .override_o           (override),
    .override_deskew_o    (override_deskew),
    .override_trim_even_o (override_trim_even),
    .override_trim_odd_o  (override_trim_odd),
    .state_i              (state),
    .done_i               (train_done),
    .fail_i               (train_fail),
    .fail_reason_i        (fail_reason),
    .fail_bit_i           (fail_bit),
    .fail_sampler_i       (fail_sampler),
    .fail_state_i         (fail_state),
    .mission_qsel_i       (mission_qsel),
    .mission_cd_i         (mission_cd),
    .held_count_i         (held_count),
    .bit_ok_i             (bit_ok),
    .skew_range_i         (skew_range),
    .offset_range_even_i  (offset_range_even),
    .offset_range_odd_i   (offset_range_odd),
    .align_fail_i         (align_fail),
    .verify_fail_i        (verify_fail),
    .deskew_code_i        (dsk_code),
    .trim_even_i          (trim_even),
    .trim_odd_i           (trim_odd),
    .rotation_i           (rotation),
    .flip_even_i          (flip_even),
    .flip_even_valid_i    (flip_even_valid),
    .flip_odd_i           (flip_odd),
    .flip_odd_valid_i     (flip_odd_valid),
    .trained_code_i       (trained_code),
    .errors_i             (errors)
  );

endmodule
