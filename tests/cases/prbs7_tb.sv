// PRBS7 known-answer bench: generator words at two widths, then the checker on a stream with bit errors.
`timescale 1ns/1ps

module prbs7_tb;

  localparam int WORDS = 40;

  logic clk = 1'b0;
  logic rst_n = 1'b0;

  always #5 clk = !clk;

  // GENERATORS
  logic [7:0]  bits8;
  logic [15:0] bits16;

  prbs7_gen #(.WIDTH(8), .SEED(7'h01)) u_gen8 (.clk_i(clk), .rst_ni(rst_n), .bits_o(bits8));
  prbs7_gen #(.WIDTH(16), .SEED(7'h5A)) u_gen16 (.clk_i(clk), .rst_ni(rst_n), .bits_o(bits16));

  // CHECKER
  // Word 10 has bit 3 flipped and word 20 bit 14.
  logic [15:0] flip;
  logic [15:0] error;
  logic        error_valid;
  logic        start;
  int          word;

  always_comb begin
    flip = '0;
    if (word == 10) flip[3] = 1'b1;
    if (word == 20) flip[14] = 1'b1;
  end

  prbs7_check #(.WIDTH(16)) u_check (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .valid_i       (rst_n),
    .start_i       (start),
    .bits_i        (bits16 ^ flip),
    .error_o       (error),
    .error_valid_o (error_valid)
  );

  initial begin
    word  = 0;
    start = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    for (word = 0; word < WORDS; word++) begin
      @(negedge clk);
      $display("word %0d gen8 %02h gen16 %04h valid %0d errors %04h", word, bits8, bits16, error_valid, error);
      @(posedge clk);
      #1 start = 1'b0;
    end
    $finish;
  end

endmodule
