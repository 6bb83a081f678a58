# Spine swing short at the far tap

The first cut of clk_rx and spine_drv gave only 213 mV at tap 16 at typical (32 to 245 mV), against the 0.3 V per line that the bit buffers need.

Two things fell short at once:
- clk_rx did not steer its tail fully on the ±100 mV pads. Its 100 µm pair ran at 20 µA/µm, so about 0.35 V of differential input was needed, and its outputs only reached 83 to 338 mV.
- spine_drv then saw too little drive for its 200 µm switches, and its tail source, at 40 µA/µm, was in triode with 0.35 V across it. About 8 mA reached the line instead of 11 mA.

We widened the clk_rx pair to 200 µm, raised its loads to 125 Ω (0.5 V full swing), widened the spine_drv switches to 300 µm and moved its tail to 20 µA/µm. Pad to spine delay rose from 40 ps to about 60 ps, which is the 60 ps allotted to the two blocks. The tail current was later lowered to about 9 mA when the termination moved to 37 Ω (see the note on the spine termination), and the far tap swings 333 mV at typical.
