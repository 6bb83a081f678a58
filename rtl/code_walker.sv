// Deskew or trim code that walks one step a clock towards its target.
`timescale 1ns/1ps

module code_walker #(
  parameter int unsigned      WIDTH      = 5,
  parameter logic [WIDTH-1:0] RESET_CODE = '0
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             load_i,           // training sets a new target
  input  logic [WIDTH-1:0] load_code_i,
  input  logic             freeze_i,         // training target becomes the code's next value
  input  logic             override_i,
  input  logic [WIDTH-1:0] override_code_i,
  output logic [WIDTH-1:0] code_o,
  output logic             arrived_o
);

  logic [WIDTH-1:0] target_q, target_d;
  logic [WIDTH-1:0] code_q, code_d;
  logic [WIDTH-1:0] aim;

  assign aim = override_i ? override_code_i : target_q;

  // ONE STEP
  // A jump of n codes on a running clock shortens the phase under way by n steps, and tap 8
  // clocks rx_clkdiv, so the code register is only ever written from here, one step at a time.
  always_comb begin
    code_d = code_q;
    if (aim > code_q) begin
      code_d = code_q + 1'b1;
    end else if (aim < code_q) begin
      code_d = code_q - 1'b1;
    end
  end

  // TRAINING TARGET
  always_comb begin
    target_d = target_q;
    if (freeze_i) begin
      if (!override_i) begin
        target_d = code_d;
      end
    end else if (load_i) begin
      target_d = load_code_i;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      target_q <= RESET_CODE;
      code_q   <= RESET_CODE;
    end else begin
      target_q <= target_d;
      code_q   <= code_d;
    end
  end

  assign code_o    = code_q;
  assign arrived_o = (code_q == aim);

endmodule
