// Two-flop synchroniser for a single-bit crossing.
`timescale 1ns/1ps

module sync_2ff #(
  parameter logic RESET_VALUE = 1'b0
) (
  input  logic clk_i,
  input  logic rst_ni,
  input  logic d_i,
  output logic q_o
);

  // SYNCHRONISER
  // sync_meta_q is the first flop and may go metastable, so nothing but sync_q reads it.
  logic sync_meta_q;
  logic sync_q;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      sync_meta_q <= RESET_VALUE;
      sync_q      <= RESET_VALUE;
    end else begin
      sync_meta_q <= d_i;
      sync_q      <= sync_meta_q;
    end
  end

  assign q_o = sync_q;

endmodule
