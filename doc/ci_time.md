# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit f546f70, on this
machine's 8 cores with nothing else running) took 26.1 minutes of wall time and 183.7
CPU-minutes (user and system time of the whole process tree, from `/usr/bin/time`). Its verdict
was SIGNOFF OPEN with exit 0, and the fault check caught its fault in 3 s. The budget is 30
minutes of wall time, 180 CPU-minutes and 25 minutes for the longest run. The wall time and the
longest run (the lane bench at fast, 23.1 minutes) are met. The CPU time is 3.7 minutes over.

The table comes from `tools/ci_time.py` on that run's folder. report.json gives only the wall
time of each check, so each run's time is taken from its own files, from the command line that
signoff writes when it starts a deck or a command bench to the newest file of the run. For a deck
run that is wall time, which equals its CPU time only while every run has a core to itself. The
lane bench prints the CPU seconds of each of its ngspice runs, and its CPU column sums them. The
last two columns are the same bench in the runs on 7eca433 and 54c1bd6.

| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes | CPU minutes on 7eca433 | on 54c1bd6 |
| --- | --- | --- | --- | --- | --- | --- |
| clk_rx | 1 | 1.1 | 1.1 | 1.1 (fast, 105 °C, 1.14 V) | 1.2 | 1.2 |
| deskew | 4 | 21.5 | 21.5 | 6.1 (fast) | 23.9 | 21.7 |
| deskew_decode | 3 | 0.1 | 0.1 | 0.0 (typical) | 0.1 | 0.1 |
| duty_mismatch | 3 | 4.9 | 4.9 | 1.8 (typical, sample 2) | 5.1 | 4.4 |
| idle | 3 | 9.0 | 9.0 | 3.4 (fast) | 9.6 | 7.9 |
| lane | 3 | 62.4 | 103.9 | 23.1 (fast) | 114.0 | 110.2 |
| mode_change | 3 | 11.6 | 11.6 | 4.4 (typical) | 12.9 | 14.2 |
| sampler | 60 | 7.3 | 7.3 | 0.2 (fast, sample 3) | 8.1 | 6.7 |
| spine | 3 | 23.4 | 23.4 | 9.6 (fast) | 25.2 | 22.0 |
| tx_clocks | 3 | 40.3 | 40.3 | 14.4 (fast) | 44.5 | 45.1 |
| all | 86 | 181.6 | 223.1 | | 244.5 | 233.5 |

The table's sum exceeds the measured total because the lane bench runs three or four ngspice at
once and the deck runs' wall time stands in for their CPU time while the machine is
oversubscribed. The spec check took 25.0 minutes of wall time. Every figure of the run equals the
run on 7eca433's, since the two differ only in how many block runs go at once, a field the model
no longer read and where lane_post takes the word time.

## Where the time went

- The lane's three deck parts took 522 + 470 + 470, 432 + 396 + 390 and 654 + 589 + 594
  CPU-seconds at typical, slow and fast, and its block runs 563, 545 and 607. The spine block run
  takes 122 to 150 CPU-seconds against 65 to 81 on 54c1bd6, because it now carries whole buffers
  with a bit's clock pins at four taps (`doc/notes/lane-slow-centring.md`).
- The lane at fast waited 5.7 minutes for its block runs, now the deskew run alone, and 17.4
  minutes for its parts, whose longest took 10.9 CPU-minutes.
- Every bench but deskew_decode ran 4 to 10 % faster than on 7eca433, the unchanged ones too (tx_clocks 40.3
  against 44.5, spine 23.4 against 25.2 CPU-minutes), as this machine's speed drifts between
  runs. Most of the 18.8 CPU-minutes between the two runs is that drift, not the change. On
  7eca433 the same benches took 202.5 CPU-minutes, 28.7 minutes of wall time and 25.7 minutes
  for the lane at fast.

## What was tried

- The lane deck in three parts of 6, 5 and 5 words (46, 41 and 41 ns) instead of two halves of
  56 ns, with the word lines low until tword so that every part finds the operating point. Each
  part is shorter, and the three simulate 128 ns against 112 (`doc/notes/lane-run-time.md`). The
  lane at fast went from 28.5 to 25.7 minutes of wall time on 7eca433.
- The model's block runs three, then four at a time instead of two. With three, the tx_clkgen and
  spine runs on one worker (301 CPU-seconds at fast on 7eca433) outlasted the deskew run (241).
- The operating point. Every deck that carries tx_clkgen reaches its operating point by dynamic
  gmin stepping, because Newton alone does not converge on tx_clkgen (340 iterations on the cell
  alone at slow, against 64 with nodesets on 15 of its nodes, by hand). In the lane that costs
  about 1,800 iterations, or about 50 CPU-seconds a run. ngspice's transient operating point as
  the first method (`optran=0 0 0`) took 615 to 2,750 iterations from run to run and was not
  kept; nodesets on tx_clkgen's inner nodes were not kept either, since they would tie every deck
  to the cell's node names. With the word lines low until tword, the lane at typical needs 673
  iterations.
- Trapezoidal integration in the spine bench at typical (`signoff sim` on a copy of the deck): 14 %
  less CPU time, its delays, spread and duty within 0.24 ps and 0.03 points, and its absolute edge
  times about 5 ps earlier. The same change moved tap 15 by 0.64 ps in an earlier trial
  (`doc/notes/spine-run-time.md`), so it was not taken without a run at every corner.

## What comes next

The budget needs the CPU time under 180 minutes on a slow day as well, which is about 25
CPU-minutes of margin. The candidates, none tried yet:

- A leaner tx_clkgen control path. Its 388 transistors are about a fifth of the lane deck and
  most of tx_clocks (40.3 CPU-minutes), idle and mode_change.
- The spine block run's anchors at two codes instead of three, or on lighter clock pins shown
  equal to bit_clock_pins at slow.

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
| lane deck in three parts, block runs three at a time, buffers in place in the spine block run | 7eca433 | 202.5 | 28.7 | 25.7 |
| block runs four at a time | f546f70 | 183.7 | 26.1 | 23.1 |

The run on 2 cores has not been made. At about 185 CPU-minutes it would take close to two hours
there, at CI's limit. The block and review benches (`make review`) and the crossed corners (`make
crossed`) are not part of CI.
