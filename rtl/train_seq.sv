// Training sequencer on clk_ref, from offset trim through deskew, alignment and PRBS7 check.
`timescale 1ns/1ps

module train_seq #(
  parameter int unsigned LANES                 = 16,   // at most 16
  parameter int unsigned SETTLE_CYCLES         = 32,
  parameter int unsigned MODE_TIMEOUT_CYCLES   = 4096,
  parameter int unsigned RESET_TIMEOUT_CYCLES  = 9216,
  parameter int unsigned OFFSET_TIMEOUT_CYCLES = 1024,
  parameter int unsigned DESKEW_TIMEOUT_CYCLES = 24576,
  parameter int unsigned ALIGN_TIMEOUT_CYCLES  = 9216,
  parameter int unsigned VERIFY_TIMEOUT_CYCLES = 17408
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   start_i,
  input  logic                   restart_i,

  // TX mode handshake
  output logic                   mode_req_o,
  output logic [2:0]             mode_pattern_o,
  output logic                   mode_data_en_o,
  output logic                   mode_vreg_en_o,
  output logic                   mode_clk_en_o,
  output logic                   mode_qsel_o,
  output logic [1:0]             mode_cd_o,
  input  logic                   mode_ready_i,

  // measurement handshake with ck200
  output logic                   meas_req_o,
  output logic [1:0]             meas_kind_o,
  input  logic                   meas_done_i,
  output logic                   meas_done_o,

  input  logic                   clock_alive_i,
  output logic                   abort_o,          // every block stops and every code holds

  // offset calibration
  output logic                   offset_start_o,
  input  logic                   offset_meas_start_i,
  input  logic                   offset_done_i,
  input  logic [LANES-1:0]       offset_range_even_i,
  input  logic [LANES-1:0]       offset_range_odd_i,

  // deskew calibration
  output logic                   deskew_start_o,
  input  logic                   deskew_meas_start_i,
  input  logic                   deskew_mode_start_i,
  input  logic                   deskew_mode_qsel_i,
  input  logic [1:0]             deskew_mode_cd_i,
  output logic                   deskew_mode_done_o,
  input  logic                   deskew_done_i,
  input  logic                   deskew_none_held_i,
  input  logic [LANES-1:0]       deskew_in_range_i,
  input  logic                   mission_qsel_i,
  input  logic [1:0]             mission_cd_i,

  // alignment and check results, quasi-static from ck200
  input  logic [LANES-1:0]       locked_i,
  input  logic [LANES-1:0][3:0]  found_rotation_i,
  input  logic [LANES-1:0][15:0] errors_i,

  // status
  output logic [2:0]             state_o,
  output logic [3:0]             fail_reason_o,
  output logic [3:0]             fail_bit_o,
  output logic                   fail_sampler_o,
  output logic [2:0]             fail_state_o,
  output logic [LANES-1:0]       bit_ok_o,
  output logic [LANES-1:0]       align_fail_o,
  output logic [LANES-1:0]       verify_fail_o,
  output logic [LANES-1:0][3:0]  rotation_o,
  output logic [LANES-1:0][15:0] errors_o,
  output logic                   train_done_o,
  output logic                   train_fail_o
);

  typedef enum logic [2:0] {
    StateReset  = 3'd0,
    StateOffset = 3'd1,
    StateDeskew = 3'd2,
    StateAlign  = 3'd3,
    StateVerify = 3'd4,
    StateDone   = 3'd5,
    StateFail   = 3'd6
  } state_e;

  typedef enum logic [2:0] {
    StepIdle,
    StepMode,
    StepAlive,
    StepRun,
    StepMeasure,
    StepPublish
  } step_e;

  localparam logic [3:0] ReasonNone         = 4'd0;
  localparam logic [3:0] ReasonOffsetRange  = 4'd1;
  localparam logic [3:0] ReasonSkewRange    = 4'd2;
  localparam logic [3:0] ReasonAlign        = 4'd3;
  localparam logic [3:0] ReasonVerify       = 4'd4;
  localparam logic [3:0] ReasonModeTimeout  = 4'd5;
  localparam logic [3:0] ReasonClockLost    = 4'd6;
  localparam logic [3:0] ReasonStateTimeout = 4'd7;

  localparam logic [2:0] PatternData  = 3'd0;
  localparam logic [2:0] PatternPrbs  = 3'd1;
  localparam logic [2:0] PatternClock = 3'd2;
  localparam logic [2:0] PatternAlign = 3'd3;
  localparam logic [2:0] PatternIdle  = 3'd4;

  localparam logic [1:0] KindCount = 2'd0;
  localparam logic [1:0] KindAlign = 2'd1;
  localparam logic [1:0] KindCheck = 2'd2;

  localparam int unsigned TimerWidth = 20;

  function automatic logic [3:0] first_lane(input logic [15:0] lanes);
    logic [3:0] lane_index;
    lane_index = '0;
    for (int lane = 15; lane >= 0; lane--) begin
      if (lanes[lane]) begin
        lane_index = 4'(lane);
      end
    end
    return lane_index;
  endfunction

  state_e state_q, state_d;
  step_e  step_q, step_d;

  // MODE HANDSHAKE
  logic       mode_start;
  logic [2:0] mode_pattern;
  logic       mode_data_en;
  logic       mode_qsel;
  logic [1:0] mode_cd;
  logic       mode_done;
  logic       mode_timeout;
  logic       seq_mode_start;
  logic [2:0] seq_mode_pattern;
  logic       seq_mode_data_en;
  logic       seq_mode_qsel;
  logic [1:0] seq_mode_cd;

  // Every mode keeps the regulators up and the forwarded clock running. DESKEW's own requests
  // are the search settings and the mission setting, and its last one leads into ALIGN.
  always_comb begin
    if ((state_q == StateDeskew) && !seq_mode_start) begin
      mode_start   = deskew_mode_start_i;
      mode_pattern = PatternClock;
      mode_data_en = 1'b1;
      mode_qsel    = deskew_mode_qsel_i;
      mode_cd      = deskew_mode_cd_i;
    end else begin
      mode_start   = seq_mode_start;
      mode_pattern = seq_mode_pattern;
      mode_data_en = seq_mode_data_en;
      mode_qsel    = seq_mode_qsel;
      mode_cd      = seq_mode_cd;
    end
  end

  mode_port #(
    .SETTLE_CYCLES       (SETTLE_CYCLES),
    .MODE_TIMEOUT_CYCLES (MODE_TIMEOUT_CYCLES)
  ) u_mode_port (
    .clk_i     (clk_i),
    .rst_ni    (rst_ni),
    .start_i   (mode_start),
    .pattern_i (mode_pattern),
    .data_en_i (mode_data_en),
    .vreg_en_i (1'b1),
    .clk_en_i  (1'b1),
    .qsel_i    (mode_qsel),
    .cd_i      (mode_cd),
    .abort_i   (abort_o),
    .ready_i   (mode_ready_i),
    .req_o     (mode_req_o),
    .pattern_o (mode_pattern_o),
    .data_en_o (mode_data_en_o),
    .vreg_en_o (mode_vreg_en_o),
    .clk_en_o  (mode_clk_en_o),
    .qsel_o    (mode_qsel_o),
    .cd_o      (mode_cd_o),
    .done_o    (mode_done),
    .timeout_o (mode_timeout)
  );

  assign deskew_mode_done_o = mode_done && (state_q == StateDeskew);

  // MEASUREMENT HANDSHAKE
  logic       meas_start;
  logic [1:0] meas_kind;
  logic       seq_meas_start;

  always_comb begin
    case (state_q)
      StateOffset: begin
        meas_start = offset_meas_start_i;
        meas_kind  = KindCount;
      end
      StateDeskew: begin
        meas_start = deskew_meas_start_i;
        meas_kind  = KindCount;
      end
      StateAlign: begin
        meas_start = seq_meas_start;
        meas_kind  = KindAlign;
      end
      default: begin
        meas_start = seq_meas_start;
        meas_kind  = KindCheck;
      end
    endcase
  end

  meas_port u_meas_port (
    .clk_i   (clk_i),
    .rst_ni  (rst_ni),
    .start_i (meas_start),
    .kind_i  (meas_kind),
    .abort_i (abort_o),
    .done_i  (meas_done_i),
    .req_o   (meas_req_o),
    .kind_o  (meas_kind_o),
    .done_o  (meas_done_o)
  );

  // STATE TIME-OUT
  logic [TimerWidth-1:0] timer_q;
  logic [TimerWidth-1:0] timer_limit;
  logic                  timer_expired;

  always_comb begin
    case (state_q)
      StateReset:  timer_limit = TimerWidth'(RESET_TIMEOUT_CYCLES);
      StateOffset: timer_limit = TimerWidth'(OFFSET_TIMEOUT_CYCLES);
      StateDeskew: timer_limit = TimerWidth'(DESKEW_TIMEOUT_CYCLES);
      StateAlign:  timer_limit = TimerWidth'(ALIGN_TIMEOUT_CYCLES);
      default:     timer_limit = TimerWidth'(VERIFY_TIMEOUT_CYCLES);
    endcase
  end

  assign timer_expired = (timer_q >= timer_limit - 1'b1);

  // SEQUENCE
  logic                   armed_q, armed_d;     // ck200 must be running
  logic                   training;
  logic                   fail;
  logic [3:0]             fail_reason;
  logic [3:0]             fail_bit;
  logic                   fail_sampler;
  logic                   clear_status;
  logic                   take_deskew;
  logic                   take_align;
  logic                   take_verify;
  logic [15:0]            offset_range_any;
  logic [15:0]            not_in_range;
  logic [15:0]            align_miss;
  logic [15:0]            verify_miss;
  logic [3:0]             offset_first;
  logic [LANES-1:0]       trained_q;
  logic [LANES-1:0]       aligned_q;
  logic [LANES-1:0]       verified_q;
  logic [LANES-1:0]       align_fail_q;
  logic [LANES-1:0]       verify_fail_q;
  logic [LANES-1:0]       error_seen;

  always_comb begin
    offset_range_any = '0;
    not_in_range     = '0;
    align_miss       = '0;
    verify_miss      = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      error_seen[lane]       = (errors_i[lane] != '0);
      offset_range_any[lane] = offset_range_even_i[lane] || offset_range_odd_i[lane];
      not_in_range[lane]     = !deskew_in_range_i[lane];
      align_miss[lane]       = trained_q[lane] && !locked_i[lane];
      verify_miss[lane]      = trained_q[lane] && aligned_q[lane] && error_seen[lane];
    end
  end

  assign offset_first = first_lane(offset_range_any);

  assign training = (state_q != StateDone) && (state_q != StateFail)
                    && !((state_q == StateReset) && (step_q == StepIdle));

  always_comb begin
    state_d          = state_q;
    step_d           = step_q;
    armed_d          = armed_q;
    seq_mode_start   = 1'b0;
    seq_mode_pattern = PatternIdle;
    seq_mode_data_en = 1'b1;
    seq_mode_qsel    = mission_qsel_i;
    seq_mode_cd      = mission_cd_i;
    seq_meas_start   = 1'b0;
    offset_start_o   = 1'b0;
    deskew_start_o   = 1'b0;
    clear_status     = 1'b0;
    take_deskew      = 1'b0;
    take_align       = 1'b0;
    take_verify      = 1'b0;
    fail             = 1'b0;
    fail_reason      = ReasonNone;
    fail_bit         = '0;
    fail_sampler     = 1'b0;

    case (state_q)
      // RESET: data drivers idle, regulators up, forwarded clock running
      StateReset: begin
        case (step_q)
          StepIdle: begin
            if (start_i) begin
              clear_status     = 1'b1;
              seq_mode_start   = 1'b1;
              seq_mode_pattern = PatternIdle;
              seq_mode_data_en = 1'b0;
              seq_mode_qsel    = 1'b0;
              seq_mode_cd      = 2'd0;
              step_d           = StepMode;
            end
          end
          StepMode: begin
            if (mode_done) begin
              step_d = StepAlive;
            end
          end
          default: begin
            if (clock_alive_i) begin
              armed_d        = 1'b1;
              offset_start_o = 1'b1;
              state_d        = StateOffset;
              step_d         = StepRun;
            end
          end
        endcase
      end

      // OFFSET: first lane out of range fails, its even sampler before its odd one
      StateOffset: begin
        if (offset_done_i) begin
          if (offset_range_any != '0) begin
            fail         = 1'b1;
            fail_reason  = ReasonOffsetRange;
            fail_bit     = offset_first;
            fail_sampler = !offset_range_even_i[offset_first];
          end else begin
            deskew_start_o = 1'b1;
            state_d        = StateDeskew;
          end
        end
      end

      StateDeskew: begin
        if (deskew_done_i) begin
          take_deskew = 1'b1;
          if (deskew_none_held_i) begin
            fail        = 1'b1;
            fail_reason = ReasonSkewRange;
            fail_bit    = first_lane(not_in_range);
          end else begin
            seq_mode_start   = 1'b1;
            seq_mode_pattern = PatternAlign;
            state_d          = StateAlign;
            step_d           = StepMode;
          end
        end
      end

      StateAlign: begin
        case (step_q)
          StepMode: begin
            if (mode_done) begin
              seq_meas_start = 1'b1;
              step_d         = StepMeasure;
            end
          end
          default: begin
            // A trained bit that does not lock (a dead line trained on its neighbours' crosstalk)
            // fails alone, like a bit out of the deskew's reach; the slice fails when none locks.
            if (meas_done_o) begin
              take_align = 1'b1;
              if (align_miss == 16'(trained_q)) begin
                fail        = 1'b1;
                fail_reason = ReasonAlign;
                fail_bit    = first_lane(align_miss);
              end else begin
                seq_mode_start   = 1'b1;
                seq_mode_pattern = PatternPrbs;
                state_d          = StateVerify;
                step_d           = StepMode;
              end
            end
          end
        endcase
      end

      // VERIFY ends by publishing the mission mode, so DONE begins with DATA in place.
      StateVerify: begin
        case (step_q)
          StepMode: begin
            if (mode_done) begin
              seq_meas_start = 1'b1;
              step_d         = StepMeasure;
            end
          end
          StepMeasure: begin
            if (meas_done_o) begin
              take_verify = 1'b1;
              if (verify_miss == 16'(trained_q & aligned_q)) begin
                fail        = 1'b1;
                fail_reason = ReasonVerify;
                fail_bit    = first_lane(verify_miss);
              end else begin
                seq_mode_start   = 1'b1;
                seq_mode_pattern = PatternData;
                step_d           = StepPublish;
              end
            end
          end
          default: begin
            if (mode_done) begin
              armed_d = 1'b0;
              state_d = StateDone;
              step_d  = StepIdle;
            end
          end
        endcase
      end

      default: begin
        if (restart_i) begin
          state_d = StateReset;
          step_d  = StepIdle;
        end
      end
    endcase

    // FAILURES
    // A lost clock, then a silent sideband, then the state's own time-out, each over the
    // state's own outcome in the same cycle.
    if (training) begin
      if (timer_expired) begin
        fail         = 1'b1;
        fail_reason  = (state_q == StateReset && step_q == StepAlive) ? ReasonClockLost
                                                                     : ReasonStateTimeout;
        fail_bit     = '0;
        fail_sampler = 1'b0;
      end
      if (mode_timeout) begin
        fail         = 1'b1;
        fail_reason  = ReasonModeTimeout;
        fail_bit     = '0;
        fail_sampler = 1'b0;
      end
      if (armed_q && !clock_alive_i) begin
        fail         = 1'b1;
        fail_reason  = ReasonClockLost;
        fail_bit     = '0;
        fail_sampler = 1'b0;
      end
    end

    if (fail) begin
      state_d        = StateFail;
      step_d         = StepIdle;
      armed_d        = 1'b0;
      seq_mode_start = 1'b0;
      seq_meas_start = 1'b0;
      offset_start_o = 1'b0;
      deskew_start_o = 1'b0;
    end
  end

  assign abort_o = fail;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= StateReset;
      step_q  <= StepIdle;
      armed_q <= 1'b0;
      timer_q <= '0;
    end else begin
      state_q <= state_d;
      step_q  <= step_d;
      armed_q <= armed_d;
      if ((state_d != state_q) || !training) begin
        timer_q <= '0;
      end else if (!timer_expired) begin
        timer_q <= timer_q + 1'b1;
      end
    end
  end

  // RESULTS AND STATUS
  logic [3:0]             fail_reason_q;
  logic [3:0]             fail_bit_q;
  logic                   fail_sampler_q;
  logic [2:0]             fail_state_q;
  logic [LANES-1:0][3:0]  rotation_q;
  logic [LANES-1:0][15:0] errors_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      fail_reason_q  <= ReasonNone;
      fail_bit_q     <= '0;
      fail_sampler_q <= 1'b0;
      fail_state_q   <= StateReset;
      trained_q      <= '0;
      aligned_q      <= '0;
      verified_q     <= '0;
      align_fail_q   <= '0;
      verify_fail_q  <= '0;
      rotation_q     <= '0;
      errors_q       <= '0;
    end else begin
      if (clear_status) begin
        fail_reason_q  <= ReasonNone;
        fail_bit_q     <= '0;
        fail_sampler_q <= 1'b0;
        fail_state_q   <= StateReset;
        trained_q      <= '0;
        aligned_q      <= '0;
        verified_q     <= '0;
        align_fail_q   <= '0;
        verify_fail_q  <= '0;
        errors_q       <= '0;
      end
      if (take_deskew) begin
        trained_q <= deskew_in_range_i;
      end
      // rx_lane takes its rotation from here, and a changed rotation is only used by the next
      // check, a mode change and the settling count later.
      if (take_align) begin
        for (int lane = 0; lane < LANES; lane++) begin
          if (locked_i[lane]) begin
            rotation_q[lane] <= found_rotation_i[lane];
          end
        end
        aligned_q    <= trained_q & locked_i;
        align_fail_q <= align_miss[LANES-1:0];
      end
      if (take_verify) begin
        errors_q      <= errors_i;
        verified_q    <= trained_q & ~error_seen;
        verify_fail_q <= verify_miss[LANES-1:0];
      end
      if (fail) begin
        fail_reason_q  <= fail_reason;
        fail_bit_q     <= fail_bit;
        fail_sampler_q <= fail_sampler;
        fail_state_q   <= state_q;
      end
    end
  end

  assign state_o        = state_q;
  assign fail_reason_o  = fail_reason_q;
  assign fail_bit_o     = fail_bit_q;
  assign fail_sampler_o = fail_sampler_q;
  assign fail_state_o   = fail_state_q;
  assign bit_ok_o       = trained_q & aligned_q & verified_q;
  assign align_fail_o   = align_fail_q;
  assign verify_fail_o  = verify_fail_q;
  assign rotation_o     = rotation_q;
  assign errors_o       = errors_q;
  assign train_done_o   = (state_q == StateDone);
  assign train_fail_o   = (state_q == StateFail);

endmodule
