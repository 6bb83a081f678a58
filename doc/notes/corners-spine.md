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

## Run again

On commit aed0339 the spine deck has no node shunt (the deck had dropped it at fast already) and
tx_clock's drivers leave idle at 2 ns with their regulators up. `signoff sim signoff/crossed.toml
spine --corner slow_cold -j 1` (schematic) then finds its operating point by source stepping,
after both gmin stepping methods fail, and reads spread 20.5 ps, far-tap duty 51.1 %
(duty_settle_pct 0.13) and 274 ps from the pad to ck at tap 8. Both rows hold there. Which of the
two changes mended the operating point was not separated, and the stall at the pad's ESD diode
was not traced further.
