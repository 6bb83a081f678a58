// Sampler offset trim by binary search on the idle 0 V line, all samplers at once, on clk_ref.
`timescale 1ns/1ps

module offset_cal #(
  parameter int unsigned LANES              = 16,
  parameter int unsigned SAMPLE_WORDS       = 16,
  parameter int unsigned STEP_SETTLE_CYCLES = 2
) (
  input  logic                  clk_i,
  input  logic                  rst_ni,
  input  logic                  start_i,
  input  logic                  abort_i,

  // sample counts
  output logic                  meas_start_o,
  input  logic                  meas_done_i,
  input  logic [LANES-1:0][6:0] ones_even_i,
  input  logic [LANES-1:0][6:0] ones_odd_i,

  // trim codes
  output logic                  load_o,
  output logic [LANES-1:0][5:0] load_even_o,
  output logic [LANES-1:0][5:0] load_odd_o,
  input  logic                  arrived_i,     // every trim code is at its target

  output logic                  done_o,
  output logic [LANES-1:0]      range_even_o,
  output logic [LANES-1:0]      range_odd_o
);

  localparam logic [6:0] Half = 7'(2 * SAMPLE_WORDS);  // half of the 4 * SAMPLE_WORDS samples
  localparam int unsigned SettleWidth = $clog2(STEP_SETTLE_CYCLES + 2);

  typedef enum logic [2:0] {
    StepIdle,
    StepLoad,
    StepWalk,
    StepMeasure,
    StepFinalWalk
  } step_e;

  step_e                  step_q, step_d;
  logic [2:0]             bit_q, bit_d;           // trim bit under trial, 5 down to 0
  logic [SettleWidth-1:0] settle_q, settle_d;
  logic [LANES-1:0][5:0]  result_even_q, result_even_d;
  logic [LANES-1:0][5:0]  result_odd_q, result_odd_d;
  logic [LANES-1:0]       range_even_q, range_even_d;
  logic [LANES-1:0]       range_odd_q, range_odd_d;
  logic [5:0]             trial_bit;
  logic                   last_bit;
  logic                   settled;
  logic [LANES-1:0][5:0]  kept_even;              // result once this measurement is in
  logic [LANES-1:0][5:0]  kept_odd;
  logic [LANES-1:0]       kept_even_range;
  logic [LANES-1:0]       kept_odd_range;

  assign trial_bit = 6'd1 << bit_q;
  assign last_bit  = (bit_q == 3'd0);
  assign settled   = arrived_i && (32'(settle_q) + 1 >= STEP_SETTLE_CYCLES);

  // BINARY SEARCH
  // The trim code raises the sampler's threshold. A sampler that reads more ones than zeros on
  // 0 V has its threshold below 0 V, so it keeps the bit under trial.
  for (genvar lane = 0; lane < LANES; lane++) begin : g_search
    assign kept_even[lane] = (ones_even_i[lane] > Half) ? (result_even_q[lane] | trial_bit)
                                                        : result_even_q[lane];
    assign kept_odd[lane]  = (ones_odd_i[lane] > Half) ? (result_odd_q[lane] | trial_bit)
                                                       : result_odd_q[lane];
    assign kept_even_range[lane] = (kept_even[lane] == 6'd0) || (kept_even[lane] == 6'd63);
    assign kept_odd_range[lane]  = (kept_odd[lane] == 6'd0) || (kept_odd[lane] == 6'd63);
    assign load_even_o[lane] = (step_q == StepMeasure) ? kept_even[lane] : (result_even_q[lane] | trial_bit);
    assign load_odd_o[lane]  = (step_q == StepMeasure) ? kept_odd[lane] : (result_odd_q[lane] | trial_bit);
  end

  // Outputs are plain functions of the state, so abort_i never reaches back into train_seq.
  assign meas_start_o = !abort_i && (step_q == StepWalk) && settled;
  assign load_o       = !abort_i && ((step_q == StepLoad)
                                     || ((step_q == StepMeasure) && meas_done_i && last_bit));
  assign done_o       = (step_q == StepFinalWalk) && arrived_i;

  always_comb begin
    step_d        = step_q;
    bit_d         = bit_q;
    settle_d      = settle_q;
    result_even_d = result_even_q;
    result_odd_d  = result_odd_q;
    range_even_d  = range_even_q;
    range_odd_d   = range_odd_q;

    case (step_q)
      StepIdle: begin
        if (start_i) begin
          result_even_d = '0;
          result_odd_d  = '0;
          range_even_d  = '0;
          range_odd_d   = '0;
          bit_d         = 3'd5;
          step_d        = StepLoad;
        end
      end

      StepLoad: begin
        settle_d = '0;
        step_d   = StepWalk;
      end

      StepWalk: begin
        if (settled) begin
          step_d = StepMeasure;
        end else if (arrived_i) begin
          settle_d = settle_q + 1'b1;
        end
      end

      StepMeasure: begin
        if (meas_done_i) begin
          result_even_d = kept_even;
          result_odd_d  = kept_odd;
          if (last_bit) begin
            range_even_d = kept_even_range;
            range_odd_d  = kept_odd_range;
            step_d       = StepFinalWalk;
          end else begin
            bit_d  = bit_q - 1'b1;
            step_d = StepLoad;
          end
        end
      end

      StepFinalWalk: begin
        if (arrived_i) begin
          step_d = StepIdle;
        end
      end

      default: step_d = StepIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q        <= StepIdle;
      bit_q         <= '0;
      settle_q      <= '0;
      result_even_q <= '0;
      result_odd_q  <= '0;
      range_even_q  <= '0;
      range_odd_q   <= '0;
    end else if (abort_i) begin
      step_q <= StepIdle;
    end else begin
      step_q        <= step_d;
      bit_q         <= bit_d;
      settle_q      <= settle_d;
      result_even_q <= result_even_d;
      result_odd_q  <= result_odd_d;
      range_even_q  <= range_even_d;
      range_odd_q   <= range_odd_d;
    end
  end

  assign range_even_o = range_even_q;
  assign range_odd_o  = range_odd_q;

endmodule
