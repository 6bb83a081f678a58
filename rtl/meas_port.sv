// Request side of the measurement handshake with the ck200 engine, on clk_ref.
`timescale 1ns/1ps

module meas_port (
  input  logic       clk_i,
  input  logic       rst_ni,
  input  logic       start_i,
  input  logic [1:0] kind_i,
  input  logic       abort_i,
  input  logic       done_i,     // from ck200
  output logic       req_o,
  output logic [1:0] kind_o,
  output logic       done_o      // the engine's results may be taken in this cycle
);

  typedef enum logic [1:0] {
    StepIdle,
    StepRelease,
    StepRequest
  } step_e;

  logic       done_sync;
  step_e      step_q, step_d;
  logic       req_q, req_d;
  logic [1:0] kind_q, kind_d;

  sync_2ff u_done_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .d_i    (done_i),
    .q_o    (done_sync)
  );

  // FOUR-PHASE HANDSHAKE
  // The kind changes only while req is low and the engine has dropped done, so the engine's
  // two-flop delayed copy of req never sees it move.
  assign done_o = (step_q == StepRequest) && done_sync;

  always_comb begin
    step_d = step_q;
    req_d  = req_q;
    kind_d = kind_q;

    case (step_q)
      StepIdle: begin
        if (start_i) begin
          kind_d = kind_i;
          step_d = StepRelease;
        end
      end

      StepRelease: begin
        if (!done_sync) begin
          req_d  = 1'b1;
          step_d = StepRequest;
        end
      end

      StepRequest: begin
        if (done_sync) begin
          req_d  = 1'b0;
          step_d = StepIdle;
        end
      end

      default: step_d = StepIdle;
    endcase
  end

  // abort_i is taken here alone, because train_seq's abort depends on done_o
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q <= StepIdle;
      req_q  <= 1'b0;
      kind_q <= '0;
    end else if (abort_i) begin
      step_q <= StepIdle;
      req_q  <= 1'b0;
    end else begin
      step_q <= step_d;
      req_q  <= req_d;
      kind_q <= kind_d;
    end
  end

  assign req_o  = req_q;
  assign kind_o = kind_q;

endmodule
