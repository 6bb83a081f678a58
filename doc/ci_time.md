# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit 4ffd312, on this
machine's 8 cores with nothing else running) took 16.6 minutes of wall time and 103.8
CPU-minutes (user and system time of the whole process tree, from `/usr/bin/time`). Its verdict
was SIGNOFF OPEN, and the fault check caught its fault in 3 s. The table comes from
`tools/ci_time.py` on that run's folder. report.json gives only the wall time of each check, so
each run's time is taken from its own files, from the command line that signoff writes when it
starts a deck or a command bench to the newest file of the run. For a deck run that is wall time,
which equals its CPU time only while every run has a core to itself. The lane bench prints the
CPU seconds of each of its ngspice runs, and its CPU column sums them.

| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes |
| --- | --- | --- | --- | --- |
| clk_rx | 1 | 1.0 | 1.0 | 1.0 (fast, 105 °C, 1.14 V) |
| deskew | 4 | 14.0 | 14.0 | 3.8 (fast) |
| deskew_decode | 3 | 0.0 | 0.0 | 0.0 (typical) |
| duty_mismatch | 3 | 3.3 | 3.3 | 1.1 (typical, sample 2) |
| idle | 3 | 4.4 | 4.4 | 1.7 (fast) |
| lane | 3 | 41.5 | 66.0 | 15.8 (fast) |
| sampler | 60 | 5.6 | 5.6 | 0.2 (fast, sample 10) |
| spine | 3 | 14.0 | 14.0 | 5.3 (fast) |
| tx_clocks | 3 | 5.9 | 5.9 | 2.0 (fast) |
| all | 83 | 89.8 | 114.2 | |

The runs on c9f0fd3, 528d611 and 300b5f3, whose changes since 4ffd312 are documentation,
pending, the eye plot and a renamed loop in lane_post.py, gave the same figures, verdict SIGNOFF
OPEN and the fault caught. On c3c9713 the model takes its deskew table from benches/deskew.sp instead of its own
copy of that deck, and the run gave the same figures again. The run on 528d611 took 135.5
CPU-minutes and 21.2 minutes of wall time, with the lane bench at fast 20.5 minutes, on the same code and with nothing else running: every run of it took
about 30 % longer (the lane deck at fast 793 + 793 CPU-seconds against 623 + 620).

The table's sum exceeds the measured total because the lane bench runs two ngspice at once and
its deck runs' wall time stands in for their CPU time. The spec check took 15.8 minutes of wall
time.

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

We note the following:

- The run on 7b00f20 was made while two other simulations (a spine bench and a duty_mismatch
  bench with three samples) ran beside it, so its figures are high. The lane's block runs took
  219 to 229 CPU-seconds for the deskew block there against 144 to 148 on 4ffd312, with the same
  deck. This machine's speed drifts between runs by 10 to 35 %, and four whole runs of the same
  code took from 103.8 to 139.8 CPU-minutes, so its margin under 150 is between 7 and 30 %.
- The lane bench is 66 of the 104 minutes. Its two deck runs took 495 + 498, 423 + 406 and
  623 + 620 CPU-seconds at typical, slow and fast, and its block runs 4 to 5 CPU-minutes a corner.
- The run on 2 cores has not been made. At 104 CPU-minutes it would take about 55 minutes there
  if its checks kept both cores busy. The lane bench at fast, whose block runs go two at a time
  and whose two deck runs go side by side, would take about 13 minutes with both cores to itself.
- The block and review benches (`make review`) and the crossed corners (`make crossed`) are not
  part of CI.
