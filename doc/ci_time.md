# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit 54c1bd6, on this
machine's 8 cores with nothing else running) took 29.7 minutes of wall time and 205.9
CPU-minutes (user and system time of the whole process tree, from `/usr/bin/time`). Its verdict
was SIGNOFF OPEN with exit 0, and the fault check caught its fault in 4 s. The budget is 30
minutes of wall time, 180 CPU-minutes and 25 minutes for the longest run, so the CPU time is
26 minutes over and the lane bench at fast, 28.5 minutes, is 3.5 minutes over.

The table comes from `tools/ci_time.py` on that run's folder. report.json gives only the wall
time of each check, so each run's time is taken from its own files, from the command line that
signoff writes when it starts a deck or a command bench to the newest file of the run. For a deck
run that is wall time, which equals its CPU time only while every run has a core to itself. The
lane bench prints the CPU seconds of each of its ngspice runs, and its CPU column sums them. The
last column is the same bench on 4ffd312, before the coarse phase.

| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes | CPU minutes on 4ffd312 |
| --- | --- | --- | --- | --- | --- |
| clk_rx | 1 | 1.2 | 1.2 | 1.2 (fast, 105 °C, 1.14 V) | 1.0 |
| deskew | 4 | 21.7 | 21.7 | 5.9 (typical) | 14.0 |
| deskew_decode | 3 | 0.1 | 0.1 | 0.0 (typical) | 0.0 |
| duty_mismatch | 3 | 4.4 | 4.4 | 1.5 (typical, sample 3) | 3.3 |
| idle | 3 | 7.9 | 7.9 | 3.3 (fast) | 4.4 |
| lane | 3 | 76.6 | 110.2 | 28.5 (fast) | 66.0 |
| mode_change | 3 | 14.2 | 14.2 | 5.8 (fast) | |
| sampler | 60 | 6.7 | 6.7 | 0.2 (fast, sample 7) | 5.6 |
| spine | 3 | 22.0 | 22.0 | 8.8 (fast) | 14.0 |
| tx_clocks | 3 | 45.1 | 45.1 | 16.4 (fast) | 5.9 |
| all | 86 | 200.0 | 233.5 | | 114.2 |

The table's sum exceeds the measured total because the lane bench runs two ngspice at once and
its deck runs' wall time stands in for their CPU time. The spec check took 28.5 minutes of wall
time.

## Where the time went

- Benches that did not change ran 20 to 35 % slower than on 4ffd312 (sampler 6.7 against 5.6,
  clk_rx 1.2 against 1.0, duty_mismatch 4.4 against 3.3 CPU-minutes), as this machine's speed
  drifts between runs. Four whole runs of one code took 103.8 to 139.8 CPU-minutes before.
- tx_clkgen grew from 288 to 548 transistors with the coarse taps and the retimed selects. Every
  bench that carries it pays for that: the lane (its deck and a new tx_clkgen block run of 108 to
  130 CPU-seconds a corner), idle, the spine and mode_change.
- tx_clocks went from 5.9 to 45.1 CPU-minutes. It now runs 80 select changes (about 208 ns of
  transient at a 40 ps step limit), the eight settings (49 ns at 15 ps) and the eight reset
  releases (15 ps) on the larger cell. Three cuts made before this run: the change run's phase
  widths are read by measures instead of a loop over every sample (186 of 983 CPU-seconds at
  slow went to that loop), its step limit went from 15 to 40 ps (27 % less on a run of 20
  changes) and the reset runs' from 5.5 to 15 ps. Tried and not kept: KLU (slower) and reltol
  3e-3 (16 % less, not adopted because it loosens every reading of the run).
- The lane's two deck runs took 787 + 758, 664 + 703 and 947 + 953 CPU-seconds at typical, slow
  and fast, against 495 + 498, 423 + 406 and 623 + 620 on 4ffd312, and its block runs 596, 566
  and 636 CPU-seconds.
- mode_change is new, 14.2 CPU-minutes over three corners.

## What comes next

The budget needs about 30 CPU-minutes and the lane at fast about 4 wall minutes back, with margin
for the machine's drift. The candidates, none tried yet:

- A leaner tx_clkgen control path. The synchroniser, the applied select and the park logic are
  built from full registers on both the cf and the ci copy. Each transistor taken out pays back
  in tx_clocks, the lane, idle, spine and mode_change alike.
- tx_clocks in two decks (reset and settings, changes), so the wall time splits over two cores.
- The lane's block runs three or four at a time, which shortens the lane's wall time by about a
  minute, and the lane deck in three runs instead of two.

## Earlier runs

| run | commit | CPU-minutes | wall minutes | lane at fast, minutes |
| --- | --- | --- | --- | --- |
| before the third cut | a286aac | 211 | 42.9 | 37.2 |
| third cut | aed0339 | 191.1 | 35.2 | 28.8 |
| lane in two halves, cheaper deskew search, sampler rows and short benches | 7b00f20 | 149.1 | 24.0 | 23.2 |
| clock pins in the spine and duty_mismatch benches | 4ffd312 | 103.8 | 16.6 | 15.8 |
| the same code, after the docs | c9f0fd3 | 104.2 | 16.4 | 15.7 |
| the same code, final docs and pending | 528d611 | 135.5 | 21.2 | 20.5 |
| the same code, CI time docs | 300b5f3 | 139.8 | 21.9 | 20.9 |
| the model reads the deskew bench itself | c3c9713 | 106.1 | 16.5 | 15.7 |
| coarse clock phase, mode_change bench, crossed-corner mends | 54c1bd6 | 205.9 | 29.7 | 28.5 |

The run on 2 cores has not been made. At 206 CPU-minutes it would take close to two hours there,
at CI's limit. The block and review benches (`make review`) and the crossed corners (`make
crossed`) are not part of CI.
