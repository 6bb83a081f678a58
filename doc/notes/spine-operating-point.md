# Spine bench: no operating point at fast

After tx_clkgen became a latch ring and bit_clkbuf's replica was widened, the spine bench at the
fast corner failed in the whole sign-off run: gmin stepping and source stepping both failed, and
ngspice's fallback, a transient operating point, stopped with "timestep too small". A plain `op`
of the same deck converged, and so did the lane at fast, which holds the same blocks.

We added a 1 Tohm shunt on every node (`.option rshunt=1e12`) to the spine deck. Source stepping
then converges at fast. The shunt draws about 1 pA at 1.2 V, far below any current in the
circuit.

## Shunt removed

A search of the flattened fast deck found no node without a DC path, and no tx_clkgen version
was the cause. With the reworked bit_clkbuf (one coupled inverter a side) the deck without the
shunt converges by dynamic gmin stepping at fast, while the same deck with the shunt now failed
gmin and source stepping and stopped in a transient operating point at the TX clock pad's ESD
diode. We dropped the option. The spine bench at fast without it (`signoff sim ... spine
--corner fast`, schematic) gave a spread of 16.77 ps and a duty of 50.72 %.

At DC each bit_clkbuf holds its coupled inverters at the replica's trip point, so ck and ckb
sit at mid-supply with the clock stopped. Sixteen such high-gain balance points are what the
solver found hard. That idle state is listed in signoff/pending (bit_clkbuf-idle-state).
