// Activity monitor that tells clk_ref whether ck200 is running.
`timescale 1ns/1ps

module clock_monitor #(
  parameter int unsigned CLOCK_LOST_CYCLES = 16
) (
  input  logic ck200_i,
  input  logic rst_ck200_ni,
  input  logic clk_ref_i,
  input  logic rst_ref_ni,
  output logic alive_o
);

  localparam int unsigned QuietWidth = $clog2(CLOCK_LOST_CYCLES + 1);
  localparam logic [QuietWidth-1:0] QuietLimit = QuietWidth'(CLOCK_LOST_CYCLES);

  // CK200 SIDE
  // Bit 2 of a free-running count changes every four ck200 cycles, slow enough that clk_ref at
  // 100 MHz sees every change.
  logic [2:0] beat_q;

  always_ff @(posedge ck200_i or negedge rst_ck200_ni) begin
    if (!rst_ck200_ni) begin
      beat_q <= '0;
    end else begin
      beat_q <= beat_q + 3'd1;
    end
  end

  // CLK_REF SIDE
  logic beat_sync;
  logic beat_seen_q;
  logic [QuietWidth-1:0] quiet_q;  // clk_ref cycles since the beat last changed

  sync_2ff u_beat_sync (
    .clk_i  (clk_ref_i),
    .rst_ni (rst_ref_ni),
    .d_i    (beat_q[2]),
    .q_o    (beat_sync)
  );

  always_ff @(posedge clk_ref_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      beat_seen_q <= 1'b0;
      quiet_q     <= QuietLimit;
    end else begin
      beat_seen_q <= beat_sync;
      if (beat_sync != beat_seen_q) begin
        quiet_q <= '0;
      end else if (quiet_q != QuietLimit) begin
        quiet_q <= quiet_q + 1'b1;
      end
    end
  end

  assign alive_o = (quiet_q != QuietLimit);

endmodule
