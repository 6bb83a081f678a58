# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit a286aac, on this
machine's 8 cores with nothing else running) took 42.9 minutes of wall time and 211 CPU-minutes
(user and system time of the whole process tree, from `/usr/bin/time`). Its verdict was SIGNOFF
OPEN. The table comes from `tools/ci_time.py` on that run's folder. report.json gives only the
wall time of each check, so each run's time is taken from its own files, from the command line
that signoff writes when it starts a deck or a command bench to the newest file of the run. Each
run is one single-threaded ngspice at a time, so the minutes are close to CPU minutes, with up to
eight runs sharing the machine.

| bench | runs | minutes, all runs | longest run, minutes |
| --- | --- | --- | --- |
| clk_rx | 1 | 3.7 | 3.7 (fast, 105 °C, 1.14 V) |
| deskew | 4 | 19.3 | 5.0 (slow, -20 °C) |
| duty_mismatch | 3 | 9.6 | 3.5 (typical, sample 1) |
| idle | 3 | 8.1 | 2.9 (fast) |
| lane | 3 | 97.5 | 37.2 (fast) |
| sampler | 60 | 16.7 | 0.4 (fast, sample 2) |
| spine | 3 | 34.0 | 12.0 (typical) |
| tx_clocks | 3 | 8.0 | 3.1 (fast) |
| all | 80 | 196.9 | |

The fault check reran the deskew bench at the three corners on the patched copy in 290 s of
wall time. The spec check took 37.2 minutes of wall time.

We note the following:

- The whole run is over the 150 CPU-minutes it must fit, and the lane bench at fast is over the
  25 minutes of the longest run. Both stand in `signoff/pending` (ci-time, lane-run-time).
- The lane bench is about half of the total. Each corner runs its block simulations (about 8
  CPU-minutes) before the lane deck.
- The sampler bench fell from 48 to 17 minutes. The spine bench stayed at 34 minutes while it
  simulates more than twice as long, to read eight settled cycles. The lane's 98 minutes, against
  the first lane's 112, now include the model's block runs and the comparison.
- The run on 2 cores has not been made. At 211 CPU-minutes it would take close to two hours.
- The block and review benches (`make review`) and the crossed corners (`make crossed`) are not
  part of CI.
