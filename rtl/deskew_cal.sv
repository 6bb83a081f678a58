// Deskew edge search over the eight clock settings and the walk to each bit's kept code, on clk_ref.
`timescale 1ns/1ps

module deskew_cal #(
  parameter int unsigned LANES              = 16,   // at most 16
  parameter int unsigned SAMPLE_WORDS       = 16,
  parameter int unsigned STEP_SETTLE_CYCLES = 2
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic                  abort_i,

  // TX mode, pattern CLOCK
  output logic                  mode_start_o,
  output logic                  mode_qsel_o,
  output logic [1:0]            mode_cd_o,
  input  logic                  mode_done_i,

  // sample counts
  output logic                  meas_start_o,
  input  logic                  meas_done_i,
  input  logic [LANES-1:0][6:0] ones_even_i,
  input  logic [LANES-1:0][6:0] ones_odd_i,

  // deskew codes
  output logic                  load_o,
  output logic [LANES-1:0][4:0] load_code_o,
  input  logic                  arrived_i,     // every deskew code is at its target

  output logic                  done_o,
  output logic                  none_held_o,   // no bit held at any setting

  // kept setting
  output logic                  mission_qsel_o,
  output logic [1:0]            mission_cd_o,
  output logic [4:0]            held_count_o,
  output logic [LANES-1:0]      in_range_o,    // trained, valid with done_o
  output logic [LANES-1:0]      skew_range_o,
  output logic [LANES-1:0][4:0] code_o,
  output logic [LANES-1:0][4:0] flip_even_o,
  output logic [LANES-1:0]      flip_even_valid_o,
  output logic [LANES-1:0][4:0] flip_odd_o,
  output logic [LANES-1:0]      flip_odd_valid_o
);

  localparam logic [6:0] Half        = 7'(2 * SAMPLE_WORDS);
  localparam logic [4:0] MiddleCode  = 5'd16;
  localparam logic [5:0] NoDistance  = 6'd63;
  localparam logic [2:0] MaxChanges  = 3'd3;  // majority changes along a sweep that still make a flip
  localparam int unsigned SettleWidth = $clog2(STEP_SETTLE_CYCLES + 2);

  typedef enum logic [3:0] {
    StepIdle,
    StepStart,
    StepStartWalk,
    StepMode,
    StepMeasure,
    StepStepWalk,
    StepEvaluate,
    StepMedian,
    StepCompare,
    StepFinish,
    StepMission,
    StepFinalWalk
  } step_e;

  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [4:0] count;
    count = '0;
    for (int i = 0; i < 16; i++) begin
      count = count + 5'(bits[i]);
    end
    return count;
  endfunction

  // SEARCH STATE
  // The search setting (qsel', cd) is setting_q[0] and setting_q[2:1], so the order is (0,0),
  // (1,0), (0,1) and on, and the sweep runs up at qsel' = 0 and down at qsel' = 1.
  step_e                  step_q, step_d;
  logic [2:0]             setting_q, setting_d;
  logic [4:0]             sweep_q, sweep_d;          // code under measurement
  logic [4:0]             index_q, index_d;          // measurements made at this setting
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic                   search_qsel;
  logic [1:0]             search_cd;
  logic                   sweep_up;
  logic [4:0]             start_code;
  logic [4:0]             next_code;

  assign search_qsel = setting_q[0];
  assign search_cd   = setting_q[2:1];
  assign sweep_up    = !search_qsel;
  assign start_code  = sweep_up ? 5'd0 : 5'd31;
  assign next_code   = sweep_up ? sweep_q + 5'd1 : sweep_q - 5'd1;

  // per sampler: majority at codes 0 and 31, and the number of codes whose majority is 1
  logic [LANES-1:0]      first_even_q, first_even_d;
  logic [LANES-1:0]      first_odd_q, first_odd_d;
  logic [LANES-1:0]      last_even_q, last_even_d;
  logic [LANES-1:0]      last_odd_q, last_odd_d;
  logic [LANES-1:0][5:0] ones_even_q, ones_even_d;
  logic [LANES-1:0][5:0] ones_odd_q, ones_odd_d;

  // A sampler on a line without transitions reads noise at its trimmed threshold, so its
  // majority wanders and code 0 and code 31 can differ by chance. A flip therefore also needs
  // a sweep whose majority changes at most MaxChanges times, which noise at a crossing leaves.
  logic [LANES-1:0]      prior_even_q, prior_even_d;
  logic [LANES-1:0]      prior_odd_q, prior_odd_d;
  logic [LANES-1:0][2:0] changes_even_q, changes_even_d;
  logic [LANES-1:0][2:0] changes_odd_q, changes_odd_d;

  // CANDIDATE SETTING
  logic [LANES-1:0][4:0] cand_flip_even_q, cand_flip_even_d;
  logic [LANES-1:0][4:0] cand_flip_odd_q, cand_flip_odd_d;
  logic [LANES-1:0]      cand_valid_even_q, cand_valid_even_d;
  logic [LANES-1:0]      cand_valid_odd_q, cand_valid_odd_d;
  logic [LANES-1:0][4:0] cand_code_q, cand_code_d;
  logic [LANES-1:0]      cand_held_q, cand_held_d;
  logic [LANES-1:0]      cand_in_range_q, cand_in_range_d;
  logic [4:0]            cand_count_q, cand_count_d;

  // median of the held codes, found by a scan over the 32 code values
  logic [4:0] value_q, value_d;
  logic [4:0] low_q, low_d;
  logic [4:0] high_q, high_d;
  logic       low_found_q, low_found_d;
  logic       high_found_q, high_found_d;
  logic [4:0] rank_low;
  logic [4:0] rank_high;
  logic [4:0] count_at_or_below;
  logic [5:0] distance;

  // KEPT SETTING
  logic                  have_best_q, have_best_d;
  logic [4:0]            best_count_q, best_count_d;
  logic [1:0]            best_cd_q, best_cd_d;
  logic [5:0]            best_distance_q, best_distance_d;
  logic                  best_qsel_q, best_qsel_d;    // mission qsel
  logic [LANES-1:0][4:0] kept_flip_even_q, kept_flip_even_d;
  logic [LANES-1:0][4:0] kept_flip_odd_q, kept_flip_odd_d;
  logic [LANES-1:0]      kept_valid_even_q, kept_valid_even_d;
  logic [LANES-1:0]      kept_valid_odd_q, kept_valid_odd_d;
  logic [LANES-1:0][4:0] kept_code_q, kept_code_d;
  logic [LANES-1:0]      kept_in_range_q, kept_in_range_d;
  logic                  finished_q, finished_d;

  logic                  better;
  logic                  cand_qsel;
  logic [1:0]            cand_cd;

  assign cand_qsel = !search_qsel;
  assign cand_cd   = search_cd;

  // MAJORITY AND FLIPS
  logic [LANES-1:0]      even_one;
  logic [LANES-1:0]      odd_one;
  logic [LANES-1:0][4:0] flip_even;
  logic [LANES-1:0][4:0] flip_odd;
  logic [LANES-1:0]      valid_even;
  logic [LANES-1:0]      valid_odd;
  logic [LANES-1:0][4:0] bit_code;
  logic [LANES-1:0]      held;
  logic [LANES-1:0]      in_range;

  // A flip is the number of codes that read the code-0 value, which is the first code that
  // reads the other value when the sampler's transition is monotonic.
  for (genvar lane = 0; lane < LANES; lane++) begin : g_flip
    logic [5:0] count_even;
    logic [5:0] count_odd;
    logic [6:0] sum;

    assign even_one[lane]   = (ones_even_i[lane] > Half);
    assign odd_one[lane]    = (ones_odd_i[lane] > Half);
    assign valid_even[lane] = (first_even_q[lane] != last_even_q[lane]) && (changes_even_q[lane] <= MaxChanges);
    assign valid_odd[lane]  = (first_odd_q[lane] != last_odd_q[lane]) && (changes_odd_q[lane] <= MaxChanges);
    assign count_even       = first_even_q[lane] ? ones_even_q[lane] : 6'd32 - ones_even_q[lane];
    assign count_odd        = first_odd_q[lane] ? ones_odd_q[lane] : 6'd32 - ones_odd_q[lane];
    assign flip_even[lane]  = 5'(count_even);
    assign flip_odd[lane]   = 5'(count_odd);
    assign sum              = 7'(count_even) + 7'(count_odd) + 7'd1;
    assign bit_code[lane]   = 5'(sum >> 1);
    assign held[lane]       = valid_even[lane] && valid_odd[lane]
                              && (flip_even[lane] >= 5'd2) && (flip_even[lane] <= 5'd29)
                              && (flip_odd[lane] >= 5'd2) && (flip_odd[lane] <= 5'd29);
    assign in_range[lane]   = valid_even[lane] && valid_odd[lane]
                              && (flip_even[lane] >= 5'd1) && (flip_even[lane] <= 5'd30)
                              && (flip_odd[lane] >= 5'd1) && (flip_odd[lane] <= 5'd30);
  end

  always_comb begin
    logic [15:0] below;
    below = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      below[lane] = cand_held_q[lane] && (cand_code_q[lane] <= value_q);
    end
    count_at_or_below = count_ones(below);
  end

  assign rank_low  = (cand_count_q - 5'd1) >> 1;
  assign rank_high = cand_count_q >> 1;

  // |low + high - 32|, twice the median's distance from code 16
  always_comb begin
    logic [6:0] sum;
    sum = 7'(low_q) + 7'(high_q);
    if (cand_count_q == '0) begin
      distance = NoDistance;
    end else if (sum >= 7'd32) begin
      distance = 6'(sum - 7'd32);
    end else begin
      distance = 6'(7'd32 - sum);
    end
  end

  // most bits held, then fewest coarse taps, then median nearest 16, then mission qsel I
  always_comb begin
    if (!have_best_q || (cand_count_q > best_count_q)) begin
      better = 1'b1;
    end else if (cand_count_q < best_count_q) begin
      better = 1'b0;
    end else if (cand_cd != best_cd_q) begin
      better = (cand_cd < best_cd_q);
    end else if (distance != best_distance_q) begin
      better = (distance < best_distance_q);
    end else begin
      better = !cand_qsel && best_qsel_q;
    end
  end

  // REQUESTS AND CODES
  // Outputs are plain functions of the state, so abort_i never reaches back into train_seq.
  logic settled;
  logic last_code;
  logic nothing_held;

  assign settled      = arrived_i && (32'(settle_q) + 1 >= STEP_SETTLE_CYCLES);
  assign last_code    = (index_q == 5'd31);
  assign nothing_held = (best_count_q == '0);

  assign mode_start_o = !abort_i && (((step_q == StepStartWalk) && arrived_i)
                                     || ((step_q == StepFinish) && !nothing_held));
  assign mode_qsel_o  = (step_q == StepFinish) ? best_qsel_q : search_qsel;
  assign mode_cd_o    = (step_q == StepFinish) ? best_cd_q : search_cd;
  assign meas_start_o = !abort_i && (((step_q == StepMode) && mode_done_i)
                                     || ((step_q == StepStepWalk) && settled));
  assign load_o       = !abort_i && ((step_q == StepStart)
                                     || ((step_q == StepMeasure) && meas_done_i && !last_code)
                                     || ((step_q == StepMission) && mode_done_i));
  assign done_o       = ((step_q == StepFinish) && nothing_held)
                        || ((step_q == StepFinalWalk) && arrived_i);
  assign none_held_o  = (step_q == StepFinish) && nothing_held;

  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      case (step_q)
        StepStart:   load_code_o[lane] = start_code;
        StepMeasure: load_code_o[lane] = next_code;
        default:     load_code_o[lane] = kept_in_range_q[lane] ? kept_code_q[lane] : MiddleCode;
      endcase
    end
  end

  // SEQUENCE
  always_comb begin
    step_d            = step_q;
    setting_d         = setting_q;
    sweep_d           = sweep_q;
    index_d           = index_q;
    settle_d          = settle_q;
    first_even_d      = first_even_q;
    first_odd_d       = first_odd_q;
    last_even_d       = last_even_q;
    last_odd_d        = last_odd_q;
    ones_even_d       = ones_even_q;
    ones_odd_d        = ones_odd_q;
    prior_even_d      = prior_even_q;
    prior_odd_d       = prior_odd_q;
    changes_even_d    = changes_even_q;
    changes_odd_d     = changes_odd_q;
    cand_flip_even_d  = cand_flip_even_q;
    cand_flip_odd_d   = cand_flip_odd_q;
    cand_valid_even_d = cand_valid_even_q;
    cand_valid_odd_d  = cand_valid_odd_q;
    cand_code_d       = cand_code_q;
    cand_held_d       = cand_held_q;
    cand_in_range_d   = cand_in_range_q;
    cand_count_d      = cand_count_q;
    value_d           = value_q;
    low_d             = low_q;
    high_d            = high_q;
    low_found_d       = low_found_q;
    high_found_d      = high_found_q;
    have_best_d       = have_best_q;
    best_count_d      = best_count_q;
    best_cd_d         = best_cd_q;
    best_distance_d   = best_distance_q;
    best_qsel_d       = best_qsel_q;
    kept_flip_even_d  = kept_flip_even_q;
    kept_flip_odd_d   = kept_flip_odd_q;
    kept_valid_even_d = kept_valid_even_q;
    kept_valid_odd_d  = kept_valid_odd_q;
    kept_code_d       = kept_code_q;
    kept_in_range_d   = kept_in_range_q;
    finished_d        = finished_q;

    case (step_q)
      StepIdle: begin
        if (start_i) begin
          setting_d   = '0;
          have_best_d = 1'b0;
          finished_d  = 1'b0;
          step_d      = StepStart;
        end
      end

      // WALK TO THE FIRST CODE
      StepStart: begin
        sweep_d     = start_code;
        index_d     = '0;
        ones_even_d    = '0;
        ones_odd_d     = '0;
        changes_even_d = '0;
        changes_odd_d  = '0;
        step_d         = StepStartWalk;
      end

      StepStartWalk: begin
        if (arrived_i) begin
          step_d = StepMode;
        end
      end

      StepMode: begin
        if (mode_done_i) begin
          step_d = StepMeasure;
        end
      end

      // SWEEP
      StepMeasure: begin
        if (meas_done_i) begin
          for (int lane = 0; lane < LANES; lane++) begin
            ones_even_d[lane] = ones_even_q[lane] + 6'(even_one[lane]);
            ones_odd_d[lane]  = ones_odd_q[lane] + 6'(odd_one[lane]);
            if ((index_q != '0) && (even_one[lane] != prior_even_q[lane]) && (changes_even_q[lane] != 3'd7)) begin
              changes_even_d[lane] = changes_even_q[lane] + 3'd1;
            end
            if ((index_q != '0) && (odd_one[lane] != prior_odd_q[lane]) && (changes_odd_q[lane] != 3'd7)) begin
              changes_odd_d[lane] = changes_odd_q[lane] + 3'd1;
            end
          end
          prior_even_d = even_one;
          prior_odd_d  = odd_one;
          if (sweep_q == 5'd0) begin
            first_even_d = even_one;
            first_odd_d  = odd_one;
          end
          if (sweep_q == 5'd31) begin
            last_even_d = even_one;
            last_odd_d  = odd_one;
          end
          if (last_code) begin
            step_d = StepEvaluate;
          end else begin
            sweep_d  = next_code;
            index_d  = index_q + 5'd1;
            settle_d = '0;
            step_d   = StepStepWalk;
          end
        end
      end

      StepStepWalk: begin
        if (settled) begin
          step_d = StepMeasure;
        end else if (arrived_i) begin
          settle_d = settle_q + 1'b1;
        end
      end

      StepEvaluate: begin
        cand_valid_even_d = valid_even;
        cand_valid_odd_d  = valid_odd;
        cand_flip_even_d  = flip_even;
        cand_flip_odd_d   = flip_odd;
        cand_code_d       = bit_code;
        cand_held_d       = held;
        cand_in_range_d   = in_range;
        cand_count_d      = count_ones(16'(held));
        value_d           = '0;
        low_d             = '0;
        high_d            = '0;
        low_found_d       = 1'b0;
        high_found_d      = 1'b0;
        step_d            = StepMedian;
      end

      // MEDIAN
      // low and high are the ((n-1)/2)-th and (n/2)-th smallest held codes, equal for odd n.
      StepMedian: begin
        if (!low_found_q && (count_at_or_below > rank_low)) begin
          low_d       = value_q;
          low_found_d = 1'b1;
        end
        if (!high_found_q && (count_at_or_below > rank_high)) begin
          high_d       = value_q;
          high_found_d = 1'b1;
        end
        value_d = value_q + 5'd1;
        if (value_q == 5'd31) begin
          step_d = StepCompare;
        end
      end

      StepCompare: begin
        if (better) begin
          have_best_d       = 1'b1;
          best_count_d      = cand_count_q;
          best_cd_d         = cand_cd;
          best_distance_d   = distance;
          best_qsel_d       = cand_qsel;
          kept_flip_even_d  = cand_flip_even_q;
          kept_flip_odd_d   = cand_flip_odd_q;
          kept_valid_even_d = cand_valid_even_q;
          kept_valid_odd_d  = cand_valid_odd_q;
          kept_code_d       = cand_code_q;
          kept_in_range_d   = cand_in_range_q;
        end
        if (setting_q == 3'd7) begin
          step_d = StepFinish;
        end else begin
          setting_d = setting_q + 3'd1;
          step_d    = StepStart;
        end
      end

      // MISSION SETTING
      // A flip found at qsel' is an eye centre at the other qsel, half a UI later.
      StepFinish: begin
        if (nothing_held) begin
          finished_d = 1'b1;
          step_d     = StepIdle;
        end else begin
          step_d = StepMission;
        end
      end

      StepMission: begin
        if (mode_done_i) begin
          step_d = StepFinalWalk;
        end
      end

      StepFinalWalk: begin
        if (arrived_i) begin
          finished_d = 1'b1;
          step_d     = StepIdle;
        end
      end

      default: step_d = StepIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q            <= StepIdle;
      setting_q         <= '0;
      sweep_q           <= '0;
      index_q           <= '0;
      settle_q          <= '0;
      first_even_q      <= '0;
      prior_even_q      <= '0;
      prior_odd_q       <= '0;
      changes_even_q    <= '0;
      changes_odd_q     <= '0;
      first_odd_q       <= '0;
      last_even_q       <= '0;
      last_odd_q        <= '0;
      ones_even_q       <= '0;
      ones_odd_q        <= '0;
      cand_flip_even_q  <= '0;
      cand_flip_odd_q   <= '0;
      cand_valid_even_q <= '0;
      cand_valid_odd_q  <= '0;
      cand_code_q       <= '0;
      cand_held_q       <= '0;
      cand_in_range_q   <= '0;
      cand_count_q      <= '0;
      value_q           <= '0;
      low_q             <= '0;
      high_q            <= '0;
      low_found_q       <= 1'b0;
      high_found_q      <= 1'b0;
      have_best_q       <= 1'b0;
      best_count_q      <= '0;
      best_cd_q         <= '0;
      best_distance_q   <= NoDistance;
      best_qsel_q       <= 1'b0;
      kept_flip_even_q  <= '0;
      kept_flip_odd_q   <= '0;
      kept_valid_even_q <= '0;
      kept_valid_odd_q  <= '0;
      kept_code_q       <= '0;
      kept_in_range_q   <= '0;
      finished_q        <= 1'b0;
    end else if (abort_i) begin
      step_q            <= StepIdle;
    end else begin
      step_q            <= step_d;
      setting_q         <= setting_d;
      sweep_q           <= sweep_d;
      index_q           <= index_d;
      settle_q          <= settle_d;
      first_even_q      <= first_even_d;
      prior_even_q      <= prior_even_d;
      prior_odd_q       <= prior_odd_d;
      changes_even_q    <= changes_even_d;
      changes_odd_q     <= changes_odd_d;
      first_odd_q       <= first_odd_d;
      last_even_q       <= last_even_d;
      last_odd_q        <= last_odd_d;
      ones_even_q       <= ones_even_d;
      ones_odd_q        <= ones_odd_d;
      cand_flip_even_q  <= cand_flip_even_d;
      cand_flip_odd_q   <= cand_flip_odd_d;
      cand_valid_even_q <= cand_valid_even_d;
      cand_valid_odd_q  <= cand_valid_odd_d;
      cand_code_q       <= cand_code_d;
      cand_held_q       <= cand_held_d;
      cand_in_range_q   <= cand_in_range_d;
      cand_count_q      <= cand_count_d;
      value_q           <= value_d;
      low_q             <= low_d;
      high_q            <= high_d;
      low_found_q       <= low_found_d;
      high_found_q      <= high_found_d;
      have_best_q       <= have_best_d;
      best_count_q      <= best_count_d;
      best_cd_q         <= best_cd_d;
      best_distance_q   <= best_distance_d;
      best_qsel_q       <= best_qsel_d;
      kept_flip_even_q  <= kept_flip_even_d;
      kept_flip_odd_q   <= kept_flip_odd_d;
      kept_valid_even_q <= kept_valid_even_d;
      kept_valid_odd_q  <= kept_valid_odd_d;
      kept_code_q       <= kept_code_d;
      kept_in_range_q   <= kept_in_range_d;
      finished_q        <= finished_d;
    end
  end

  // OUTPUTS
  assign mission_qsel_o    = best_qsel_q;
  assign mission_cd_o      = best_cd_q;
  assign held_count_o      = best_count_q;
  assign in_range_o        = kept_in_range_q;
  assign flip_even_o       = kept_flip_even_q;
  assign flip_even_valid_o = kept_valid_even_q;
  assign flip_odd_o        = kept_flip_odd_q;
  assign flip_odd_valid_o  = kept_valid_odd_q;

  always_comb begin
    for (int lane = 0; lane < LANES; lane++) begin
      skew_range_o[lane] = finished_q && !kept_in_range_q[lane];
      code_o[lane]       = kept_in_range_q[lane] ? kept_code_q[lane] : MiddleCode;
    end
  end

endmodule
