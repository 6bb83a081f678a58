# Spine bench: no operating point at fast

After tx_clkgen became a latch ring and bit_clkbuf's replica was widened, the spine bench at the
fast corner failed in the whole sign-off run: gmin stepping and source stepping both failed, and
ngspice's fallback, a transient operating point, stopped with "timestep too small". A plain `op`
of the same deck converged, and so did the lane at fast, which holds the same blocks.

We added a 1 Tohm shunt on every node (`.option rshunt=1e12`) to the spine deck. Source stepping
then converges at fast. The shunt draws about 1 pA at 1.2 V, far below any current in the
circuit.
