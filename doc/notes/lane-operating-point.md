# Lane: operating point with the retimed tx_clkgen

The first lane runs at slow with the retimed tx_clkgen (qsel and cd retimed, coarse taps in)
stopped before their transient, because one half of the PRBS7 period found no operating point.
The two halves differ only in the word levels held at time 0, and the lane at typical with the
earlier tx_clkgen converged in both.

| run (slow, schematic) | first half | second half |
| --- | --- | --- |
| deck as it was | failed | dynamic gmin stepping |
| `.option noopiter` (tx_clkgen had changed in between) | dynamic gmin stepping | failed |

In each failure plain Newton, dynamic and true gmin stepping and source stepping all failed, and
so did ngspice's own last resort, a transient of 10 us at 100 ns steps ("timestep too small").
The first failure reported singular matrices in tx_ser's input gate and left d0 to d7 at -115 V.

## Cause

Not fully traced. The solution is marginal rather than missing, since the same circuit converges
with other static word levels. The retimed cell adds latches with weak keepers whose DC state is
bistable, and tx_clocks already has to start tx_clkgen's operating point without plain Newton.

## Fix

The lane deck keeps the usual sequence and replaces the last resort with a 3 ns transient at
50 ps steps that ramps the supplies (`.option optran=1 1 1 50p 3n 1`). On the failing second
half (operating point alone, by hand, slow, schematic) it converged after the other methods had
failed, in 133 CPU-seconds against about 50 for a normal run's gmin stepping. Two other options
failed on the same half:

- `.option gminsteps=50 srcsteps=50`, which switches to spice3 gmin stepping
- `.option noopiter gmin=1e-10`
- `.option rshunt=1e12` (tried on the first half)

## With the extracted samplers

The first whole runs on the drawn cells lost one part of the lane at typical (codes trained at Q
off and tap 3) and one part of the 2.0 Gb/s lane: every method failed, the last resort with
"timestep too small" and every node at NaN. The same operating point converged by dynamic gmin
stepping with either drawn cell swapped back for its schematic, so the solution was marginal
again. At time 0 the forwarded clock stands still, so one of the victim's samplers sits in
evaluation with no input, and its latch and SR latch are bistable. The lane deck now sets
`.nodeset` on both samplers' oa, ob, q and qb, and that part then converged by dynamic gmin
stepping (operating point alone, scratch run, extracted cells).
