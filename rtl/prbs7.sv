// PRBS7 (x^7 + x^6 + 1) generator and self-synchronising checker, bit 0 first in time.
`timescale 1ns/1ps

module prbs7_gen #(
  parameter int unsigned WIDTH = 8,
  parameter logic [6:0]  SEED  = 7'h01
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  output logic [WIDTH-1:0] bits_o
);

  logic [6:0]       state_q;  // last seven bits sent, bit 0 the oldest
  logic [WIDTH+6:0] stream;

  // b[n] = b[n-6] ^ b[n-7]
  always_comb begin
    stream      = '0;
    stream[6:0] = state_q;
    for (int i = 0; i < WIDTH; i++) begin
      stream[i+7] = stream[i+1] ^ stream[i];
    end
  end

  // An all-zero state would lock up, so it reloads the seed.
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q <= SEED;
    end else if (state_q == '0) begin
      state_q <= SEED;
    end else begin
      state_q <= stream[WIDTH +: 7];
    end
  end

  assign bits_o = stream[7 +: WIDTH];

endmodule


module prbs7_check #(
  parameter int unsigned WIDTH = 16
) (
  input  logic             clk_i,
  input  logic             rst_ni,
  input  logic             valid_i,
  input  logic             start_i,        // this word only seeds the checker
  input  logic [WIDTH-1:0] bits_i,
  output logic [WIDTH-1:0] error_o,
  output logic             error_valid_o
);

  logic [6:0]       last_q;    // last seven bits of the previous word
  logic             primed_q;
  logic [WIDTH+6:0] stream;

  assign stream = {bits_i, last_q};

  always_comb begin
    for (int i = 0; i < WIDTH; i++) begin
      error_o[i] = stream[i+7] ^ stream[i+1] ^ stream[i];
    end
  end

  assign error_valid_o = valid_i && primed_q && !start_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      last_q   <= '0;
      primed_q <= 1'b0;
    end else if (valid_i) begin
      last_q   <= stream[WIDTH +: 7];
      primed_q <= 1'b1;
    end else if (start_i) begin
      primed_q <= 1'b0;
    end
  end

endmodule
