// Four-phase TX mode handshake with the sideband, with its time-out and the settling wait.
`timescale 1ns/1ps

module mode_port #(
  parameter int unsigned SETTLE_CYCLES       = 32,
  parameter int unsigned MODE_TIMEOUT_CYCLES = 4096
) (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic [2:0] pattern_i,
  input  logic       data_en_i,
  input  logic       vreg_en_i,
  input  logic       clk_en_i,
  input  logic       qsel_i,
  input  logic [1:0] cd_i,
  input  logic       abort_i,
  input  logic       ready_i,       // from the sideband, asynchronous
  output logic       req_o,
  output logic [2:0] pattern_o,
  output logic       data_en_o,
  output logic       vreg_en_o,
  output logic       clk_en_o,
  output logic       qsel_o,
  output logic [1:0] cd_o,
  output logic       done_o,        // the mode is in place and settled
  output logic       timeout_o
);

  localparam logic [2:0] PatternIdle = 3'd4;

  localparam int unsigned MostCycles = (MODE_TIMEOUT_CYCLES > SETTLE_CYCLES) ? MODE_TIMEOUT_CYCLES
                                                                             : SETTLE_CYCLES;
  localparam int unsigned CountWidth = $clog2(MostCycles + 1);

  typedef enum logic [1:0] {
    StepIdle,
    StepRelease,
    StepRequest,
    StepSettle
  } step_e;

  logic                  ready_sync;
  step_e                 step_q, step_d;
  logic                  req_q, req_d;
  logic [CountWidth-1:0] count_q, count_d;
  logic                  waited_out;
  logic                  settled;

  logic [2:0] pattern_q;
  logic       data_en_q;
  logic       vreg_en_q;
  logic       clk_en_q;
  logic       qsel_q;
  logic [1:0] cd_q;

  sync_2ff u_ready_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (ready_i),
    .q_o    (ready_sync)
  );

  // HANDSHAKE
  // The mode is published one cycle ahead of req and holds until the next request.
  assign waited_out = (count_q == CountWidth'(MODE_TIMEOUT_CYCLES - 1));
  assign settled    = (count_q == CountWidth'(SETTLE_CYCLES - 1));
  assign done_o     = (step_q == StepSettle) && settled;
  assign timeout_o  = waited_out && (((step_q == StepRelease) && ready_sync)
                                     || ((step_q == StepRequest) && !ready_sync));

  always_comb begin
    step_d  = step_q;
    req_d   = req_q;
    count_d = count_q + 1'b1;

    case (step_q)
      StepIdle: begin
        count_d = '0;
        if (start_i) begin
          step_d = StepRelease;
        end
      end

      StepRelease: begin
        if (!ready_sync) begin
          req_d   = 1'b1;
          count_d = '0;
          step_d  = StepRequest;
        end else if (waited_out) begin
          step_d = StepIdle;
        end
      end

      StepRequest: begin
        if (ready_sync) begin
          req_d   = 1'b0;
          count_d = '0;
          step_d  = StepSettle;
        end else if (waited_out) begin
          req_d  = 1'b0;
          step_d = StepIdle;
        end
      end

      // SETTLE_CYCLES covers about 16 ns at slow after the sideband's write (first resumed edge at
      // tap 8 after about 6 ns, then about 10 ns of bit_clkbuf's coupling decay) with margin.
      StepSettle: begin
        if (settled) begin
          step_d = StepIdle;
        end
      end

      default: step_d = StepIdle;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q  <= StepIdle;
      req_q   <= 1'b0;
      count_q <= '0;
    end else if (abort_i) begin
      step_q  <= StepIdle;
      req_q   <= 1'b0;
      count_q <= '0;
    end else begin
      step_q  <= step_d;
      req_q   <= req_d;
      count_q <= count_d;
    end
  end

  // PUBLISHED MODE
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      pattern_q <= PatternIdle;
      data_en_q <= 1'b0;
      vreg_en_q <= 1'b0;
      clk_en_q  <= 1'b0;
      qsel_q    <= 1'b0;
      cd_q      <= '0;
    end else if ((step_q == StepIdle) && start_i && !abort_i) begin
      pattern_q <= pattern_i;
      data_en_q <= data_en_i;
      vreg_en_q <= vreg_en_i;
      clk_en_q  <= clk_en_i;
      qsel_q    <= qsel_i;
      cd_q      <= cd_i;
    end
  end

  assign req_o     = req_q;
  assign pattern_o = pattern_q;
  assign data_en_o = data_en_q;
  assign vreg_en_o = vreg_en_q;
  assign clk_en_o  = clk_en_q;
  assign qsel_o    = qsel_q;
  assign cd_o      = cd_q;

endmodule
