# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit aed0339, on this
machine's 8 cores with nothing else running) took 35.2 minutes of wall time and 191.1
CPU-minutes (user and system time of the whole process tree, from `/usr/bin/time`). Its verdict
was SIGNOFF OPEN, and the fault check caught its fault. The table comes from `tools/ci_time.py`
on that run's folder. report.json gives only the wall time of each check, so each run's time is
taken from its own files, from the command line that signoff writes when it starts a deck or a
command bench to the newest file of the run. For a deck run that is wall time, which equals its
CPU time only while every run has a core to itself. The lane bench prints the CPU seconds of each
of its ngspice runs, and its CPU column sums them.

| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes |
| --- | --- | --- | --- | --- |
| clk_rx | 1 | 3.6 | 3.6 | 3.6 (fast, 105 °C, 1.14 V) |
| deskew | 4 | 26.2 | 26.2 | 7.9 (typical) |
| duty_mismatch | 3 | 10.4 | 10.4 | 3.6 (typical, sample 1) |
| idle | 3 | 8.1 | 8.1 | 2.9 (fast) |
| lane | 3 | 73.9 | 78.2 | 28.8 (fast) |
| sampler | 60 | 18.5 | 18.5 | 0.4 (fast, sample 10) |
| spine | 3 | 29.4 | 29.4 | 11.1 (fast) |
| tx_clocks | 3 | 8.9 | 8.9 | 3.2 (fast) |
| all | 80 | 179.0 | 183.3 | |

The run on e88cc40, whose only change since aed0339 is documentation and the docstring of
`tools/ci_time.py`, gave the same figures, verdict SIGNOFF OPEN and the fault caught.

The fault check reran the deskew bench at the three corners on the patched copy in 323 s of wall
time. The spec check took 28.8 minutes of wall time.

| run | commit | checks at a time | CPU-minutes | wall minutes | lane at fast, minutes |
| --- | --- | --- | --- | --- | --- |
| before the third cut | a286aac | 8 | 211 | 42.9 | 37.2 |
| KLU in every deck | a47545b | 8 | 199 | 35.7 | 29.2 |
| KLU in the large decks | b618aa3 | 4 | 195 | 51.0 | 28.3 |
| final | aed0339 | 8 | 191.1 | 35.2 | 28.8 |
| final, repeated | e88cc40 | 8 | 192.7 | 36.1 | 29.2 |

We note the following:

- The whole run is over the 150 CPU-minutes it must fit, and the lane bench at fast is over the
  25 minutes of the longest run. Both stand in `signoff/pending` (ci-time, lane-run-time), and
  the three cuts are in `doc/notes/lane-run-time.md`.
- The lane bench is 78 of the 183 minutes in the table. Its lane deck alone took 1,077, 880 and
  1,310 CPU-seconds at typical, slow and fast, and its block runs 4 to 5 CPU-minutes a corner.
  While its block runs go two at a time, up to fourteen simulations share the eight cores, which
  stretches the wall time of the deck runs beside them (deskew at typical 7.9 minutes here
  against 4.4 by hand with one other simulation).
- The machine's speed drifts between runs. Decks that did not change took 11 to 20 % longer in
  the run of b618aa3 than in that of a286aac, and the lane deck at fast took 1,400 CPU-seconds in
  the runs of a47545b and b618aa3 against 1,310 in the final one.
- The run on 2 cores has not been made. At 191 CPU-minutes it would take about 100 minutes there.
- The block and review benches (`make review`) and the crossed corners (`make crossed`) are not
  part of CI.
