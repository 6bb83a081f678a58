# Lane: a deskew code per bit

The forwarded clock's receive side is split in two levels in cells/top/. clock_front holds the
pads and terminations, clk_rx, spine_drv, the spine and their wire loads, and brings out the
sixteen tap pairs. clock_path is the chip-level view: clock_front and sixteen bit_clkbuf, each
with its own five code lines. A deck that needs whole buffers at some taps only (the lane, the
spine bench) builds on clock_front and places the buffers itself.

| subcircuit | ports |
|---|---|
| clock_front | padp padn vbn p1 n1 ... p16 n16 vdd vss |
| clock_path | padp padn vbn k0_1 ... k4_1 ... k0_16 ... k4_16 ck1 ckb1 ... ck16 ckb16 vdd vddb vss |

k<i>_<b> is bit i of the code of the buffer at tap b. A bench that holds one code for all sixteen
buffers ties the sixteen groups together. The buffers sit on their own supply (vddb), so a bench
can read their draw apart from the front end.

The code lines are static. We give each the wire load of its run along the spine from the register
block at the driver end, 6.25 fF per 62.5 um tap.

The first lane wired one code bus to all sixteen buffers, so no bit could be trained on its own and
rx_clkdiv's tap always shared the victim's code. The lane now sets the victim (tap 16) and the word
clock's tap (tap 8) from two codes, code16 and code8.
