# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit da13661, on this
machine's 8 cores) took 47.9 minutes of wall time and 230 CPU-minutes (user and system time of
the whole process tree, from `/usr/bin/time`). One more lane simulation ran on the machine at
the same time, so every run shared the cores with eight or nine others. The table comes from
`tools/ci_time.py` on that run's folder. report.json gives only the wall time of each check, so
each run's time is taken from its own files, from the command line that signoff writes when it
starts a deck or a command bench to the newest file of the run. Each run is one single-threaded
ngspice at a time, so the minutes are close to CPU minutes on a loaded machine.

| bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| clk_rx | 1 | 3.9 | 3.9 (fast, 105 °C, 1.14 V) |
| deskew | 4 | 23.5 | 6.7 (fast) |
| duty_mismatch | 3 | 11.8 | 4.2 (typical, sample 1) |
| idle | 3 | 8.3 | 2.9 (fast) |
| lane | 3 | 114.3 | 42.8 (fast) |
| sampler | 60 | 22.5 | 0.4 (fast, sample 10) |
| spine | 3 | 44.8 | 16.1 (fast) |
| tx_clocks | 3 | 9.6 | 3.4 (typical) |
| all | 80 | 238.8 | |

The fault check reran the deskew bench at the three corners on the patched copy in 256 s of
wall time. The spec check took 42.9 minutes of wall time.

We note the following:

- The whole run is over the 150 CPU-minutes it must fit, and the lane bench at fast is over the
  25 minutes of the longest run. Both stand in `signoff/pending` (ci-time, lane-run-time).
- The lane bench is about half of the total. Each corner runs its block simulations (about 8
  CPU-minutes) before the lane deck (17 to 26 CPU-minutes on a loaded machine).
- The sampler bench fell from 48 to 23 minutes, and the first lane's 112 minutes now include
  the model's block runs and the comparison.
- The runs were timed on a loaded machine, which inflates every figure. The run on 2 cores has
  not been made.
- The block and review benches (`make review`) and the crossed corners (`make crossed`) are not
  part of CI.
