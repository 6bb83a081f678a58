// Measurement engine on ck200: sample counts, alignment search and PRBS7 check for clk_ref.
`timescale 1ns/1ps

module sample_counter #(
  parameter int unsigned LANES         = 16,
  parameter int unsigned SAMPLE_WORDS  = 16,   // at most 31, so a count fits seven bits
  parameter int unsigned ALIGN_STROBES = 8,
  parameter int unsigned VERIFY_WORDS  = 64
) (
  input  logic                   clk_i,
  input  logic                   rst_ni,
  input  logic                   req_i,          // from clk_ref
  input  logic [1:0]             kind_i,         // held by clk_ref while req_i is high
  input  logic                   strobe_i,
  input  logic [LANES-1:0][7:0]  r_i,
  input  logic [LANES-1:0][15:0] match_i,
  output logic                   done_o,         // to clk_ref
  output logic [LANES-1:0][6:0]  ones_even_o,
  output logic [LANES-1:0][6:0]  ones_odd_o,
  output logic [LANES-1:0]       locked_o,
  output logic [LANES-1:0][3:0]  rotation_o,
  output logic                   check_start_o,
  output logic                   check_count_o,
  output logic                   active_o
);

  localparam logic [1:0] KindCount = 2'd0;
  localparam logic [1:0] KindAlign = 2'd1;
  localparam logic [1:0] KindCheck = 2'd2;

  localparam int unsigned AlignJobStrobes = 4 * ALIGN_STROBES;
  localparam int unsigned CheckJobStrobes = VERIFY_WORDS + 1;  // the first word seeds the checker
  localparam int unsigned HistoryWords    = 4;                 // rx_lane's history, 32 bits
  localparam int unsigned MostStrobes     = (AlignJobStrobes > CheckJobStrobes) ? AlignJobStrobes
                                                                                : CheckJobStrobes;
  localparam int unsigned MostCycles      = 2 * MostStrobes + HistoryWords + SAMPLE_WORDS;
  localparam int unsigned CycleWidth      = $clog2(MostCycles + 1);
  localparam int unsigned StrobeWidth     = $clog2(MostStrobes + 1);
  localparam int unsigned RunWidth        = $clog2(ALIGN_STROBES + 1);

  typedef enum logic [1:0] {
    StepIdle,
    StepPhase,
    StepRun,
    StepDone
  } step_e;

  // REQUEST
  logic req_sync;

  sync_2ff u_req_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (req_i),
    .q_o    (req_sync)
  );

  // JOB CONTROL
  step_e                  step_q, step_d;
  logic [1:0]             kind_q, kind_d;
  logic [CycleWidth-1:0]  cycle_q, cycle_d;
  logic [StrobeWidth-1:0] strobes_q, strobes_d;
  logic                   active_q, active_d;
  logic                   done_q, done_d;
  logic                   clear;
  logic                   counting;
  logic                   evaluate;
  logic                   last_strobe;
  logic [LANES-1:0]       locked_d;

  assign counting = (step_q == StepRun) && (kind_q == KindCount);

  // A word job evaluates strobes once rx_lane's whole history has been received inside the job,
  // so no bit from before the request is compared.
  assign evaluate = (step_q == StepRun) && (kind_q != KindCount) && strobe_i
                    && (cycle_q >= CycleWidth'(HistoryWords - 1));

  always_comb begin
    if (kind_q == KindCheck) begin
      last_strobe = (strobes_q == StrobeWidth'(CheckJobStrobes - 1));
    end else begin
      last_strobe = (strobes_q == StrobeWidth'(AlignJobStrobes - 1)) || (&locked_d);
    end
  end

  assign check_start_o = evaluate && (kind_q == KindCheck) && (strobes_q == '0);
  assign check_count_o = evaluate && (kind_q == KindCheck) && (strobes_q != '0);

  always_comb begin
    step_d    = step_q;
    kind_d    = kind_q;
    cycle_d   = cycle_q;
    strobes_d = strobes_q;
    active_d  = active_q;
    done_d    = done_q;
    clear     = 1'b0;

    case (step_q)
      StepIdle: begin
        if (req_sync && !done_q) begin
          kind_d    = kind_i;
          clear     = 1'b1;
          cycle_d   = '0;
          strobes_d = '0;
          if (kind_i == KindCount) begin
            step_d   = StepRun;
            active_d = 1'b1;
          end else begin
            step_d = StepPhase;
          end
        end
      end

      // A word job starts in a cycle that ends without a strobe, so its first strobe comes
      // exactly when the history is full.
      StepPhase: begin
        if (strobe_i) begin
          step_d   = StepRun;
          active_d = 1'b1;
        end
      end

      StepRun: begin
        cycle_d = cycle_q + 1'b1;
        if (evaluate) begin
          strobes_d = strobes_q + 1'b1;
        end
        if ((counting && (cycle_q == CycleWidth'(SAMPLE_WORDS - 1))) || (evaluate && last_strobe)) begin
          step_d   = StepDone;
          active_d = 1'b0;
          done_d   = 1'b1;
        end
      end

      default: ;
    endcase

    // clk_ref has taken the results, or given up on the job
    if (!req_sync) begin
      step_d   = StepIdle;
      active_d = 1'b0;
      done_d   = 1'b0;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q    <= StepIdle;
      kind_q    <= KindCount;
      cycle_q   <= '0;
      strobes_q <= '0;
      active_q  <= 1'b0;
      done_q    <= 1'b0;
    end else begin
      step_q    <= step_d;
      kind_q    <= kind_d;
      cycle_q   <= cycle_d;
      strobes_q <= strobes_d;
      active_q  <= active_d;
      done_q    <= done_d;
    end
  end

  // SAMPLE COUNTS
  logic [LANES-1:0][6:0] ones_even_q;
  logic [LANES-1:0][6:0] ones_odd_q;
  logic [LANES-1:0][6:0] even_count;   // even sampler's ones in this word
  logic [LANES-1:0][6:0] odd_count;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_count
    assign even_count[lane] = 7'(r_i[lane][0]) + 7'(r_i[lane][2]) + 7'(r_i[lane][4]) + 7'(r_i[lane][6]);
    assign odd_count[lane]  = 7'(r_i[lane][1]) + 7'(r_i[lane][3]) + 7'(r_i[lane][5]) + 7'(r_i[lane][7]);
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      ones_even_q <= '0;
      ones_odd_q  <= '0;
    end else if (clear) begin
      ones_even_q <= '0;
      ones_odd_q  <= '0;
    end else if (counting) begin
      for (int lane = 0; lane < LANES; lane++) begin
        ones_even_q[lane] <= ones_even_q[lane] + even_count[lane];
        ones_odd_q[lane]  <= ones_odd_q[lane] + odd_count[lane];
      end
    end
  end

  // ALIGNMENT SEARCH
  // A lane locks when one rotation alone matches, at ALIGN_STROBES strobes in a row.
  logic [LANES-1:0][3:0]          candidate_q, candidate_d;
  logic [LANES-1:0][RunWidth-1:0] run_q, run_d;
  logic [LANES-1:0]               locked_q;
  logic [LANES-1:0]               single;       // exactly one rotation matches
  logic [LANES-1:0][3:0]          found;

  for (genvar lane = 0; lane < LANES; lane++) begin : g_match
    logic [4:0] hits;
    logic [3:0] last_hit;

    always_comb begin
      hits     = '0;
      last_hit = '0;
      for (int rotation = 0; rotation < 16; rotation++) begin
        if (match_i[lane][rotation]) begin
          hits     = hits + 5'd1;
          last_hit = 4'(rotation);
        end
      end
    end

    assign single[lane] = (hits == 5'd1);
    assign found[lane]  = last_hit;
  end

  always_comb begin
    candidate_d = candidate_q;
    run_d       = run_q;
    locked_d    = locked_q;
    if (evaluate && (kind_q == KindAlign)) begin
      for (int lane = 0; lane < LANES; lane++) begin
        if (!locked_q[lane]) begin
          if (!single[lane]) begin
            run_d[lane] = '0;
          end else if ((run_q[lane] != '0) && (found[lane] == candidate_q[lane])) begin
            run_d[lane] = run_q[lane] + 1'b1;
          end else begin
            candidate_d[lane] = found[lane];
            run_d[lane]       = RunWidth'(1);
          end
          if (run_d[lane] == RunWidth'(ALIGN_STROBES)) begin
            locked_d[lane] = 1'b1;
          end
        end
      end
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      candidate_q <= '0;
      run_q       <= '0;
      locked_q    <= '0;
    end else if (clear) begin
      candidate_q <= '0;
      run_q       <= '0;
      locked_q    <= '0;
    end else begin
      candidate_q <= candidate_d;
      run_q       <= run_d;
      locked_q    <= locked_d;
    end
  end

  assign done_o      = done_q;
  assign ones_even_o = ones_even_q;
  assign ones_odd_o  = ones_odd_q;
  assign locked_o    = locked_q;
  assign rotation_o  = candidate_q;
  assign active_o    = active_q;

endmodule
