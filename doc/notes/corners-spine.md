# spine bench: no operating point at slow and cold

## What was seen

`signoff sim signoff/crossed.toml spine --corner slow_cold` (ss, 1.14 V, -20 C, wcs passives,
benches/spine.sp of 20:25 UTC on 2026-12-20, bit_clkbuf of 19:55, schematic) stopped before its
transient. Dynamic gmin stepping, true gmin stepping and source stepping failed, and ngspice's
transient operating point ended with "timestep too small", naming the ESD diode of tx_clock's
pad (d.xtxclock.xpadp.xesdvdd). The same bench ran at ss_passives_fast and fast_hot_low.

## Cause

Not found in the time available. The earlier failure at fast (see the note on the spine
operating point) was mended with a 1 Tohm shunt on every node, which the deck still carries, so a
node with no DC path is not the whole story at -20 C.

## Proposed mend

Find the node that stalls (an `op` of the same deck with the TX half alone and then the RX half
alone at slow_cold), mend the circuit, and hold the case with a project row on the spine bench at
the slow corner with `at = {temp = -20}`. That bench takes about 10 CPU-minutes a run.
