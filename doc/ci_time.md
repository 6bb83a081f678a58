# CI time

The whole CI (`bash .ci/run` in a fresh clone with an empty HOME, commit 194362e, on this
machine's 8 cores with nothing else running) took 29.1 minutes of wall time and 198.3
CPU-minutes (user and system time of the whole process tree, from `/usr/bin/time`). Its verdict
was SIGNOFF PASS on `signoff/bit_clock.toml` and SIGNOFF OPEN on `signoff/slice.toml`, with exit
0, and the fault check caught all four faults. Every figure of the run equals that of the run on
59e6114, which differs only in how the sampler's guard ring is written (the same geometry) and in
documents.

Every time is scaled to reference speed by the frozen speed reference deck
`benches/speed_ref.sp` (200 minimum inverters, `make speed-ref`), whose CPU time at reference
speed is 31 s. Run alone on the idle machine just before the CI, it took 34.8 CPU-seconds, so
every time of the run is scaled by 31/34.8 = 0.891.

| figure | raw | at reference speed | budget |
| --- | --- | --- | --- |
| CPU time, minutes | 198.3 | 176.6 | 180 |
| wall time, minutes | 29.1 | 25.9 | 30 |
| longest run, minutes (the lane at fast) | 18.5 | 16.5 | 25 |

By that reading the run is within the budget. The reading itself is not steady on this machine,
though. Eight runs of the same deck in this session, each alone on the idle machine, took 29.2,
30.4, 34.8, 35.0, 31.9, 31.7, 29.6 and 29.9 CPU-seconds, and the whole CI took 195.4 and 198.3
CPU-minutes raw in two runs of the same figures. At the 30.4 s read before the run on 59e6114 the
same run is 202 CPU-minutes and 29.6 minutes at reference speed, so ci-budget stays in
`signoff/pending` until a run is within the budget by a steadier reference (for example the
median of several runs of the deck before the CI).

Earlier runs were scaled by the lane bench's pulse block run, which simulates the drawn sampler
and so slowed with it (finding P8): the run on df58538, recorded here as 112 CPU-minutes at
reference speed, took 262 CPU-minutes and 37 minutes at reference speed by the inverter chain.
Against that run the CPU time fell by about a quarter, mostly from the hand-drawn cells: 93
extracted devices in rx_sampler against 207 and 100 in bit_clkbuf against 134
(`doc/notes/rx_sampler-hand-drawn.md`, `doc/notes/bit_clkbuf-hand-drawn.md`). The lane and
model benches now run their whole course at slow, which they did not on df58538, and the
tx_clkgen fault now reruns the model bench at every corner, because model_margin is met without
it.

The table comes from `tools/ci_time.py` on that run's folder, with the speed reference's CPU
seconds as its second argument. report.json gives only the wall time of each check, so each
run's time is taken from its own files, from the command line that signoff writes when it starts
a deck or a command bench to the newest file of the run. For a deck run that is wall time, which
equals its CPU time only while every run has a core to itself. The lane, lane2g, model and logic
benches print the CPU seconds of each of their ngspice runs and of their Icarus runs, and their
CPU column sums them.

| bench | runs | wall minutes, all runs | CPU minutes, all runs | longest run, wall minutes | CPU minutes at reference speed | longest run at reference speed |
| --- | --- | --- | --- | --- | --- | --- |
| clk_rx | 1 | 0.8 | 0.8 | 0.8 (fast, 105 °C, 1.14 V) | 0.7 | 0.7 |
| deskew | 4 | 10.1 | 10.1 | 3.1 (slow) | 9.0 | 2.7 |
| deskew_decode | 3 | 0.0 | 0.0 | 0.0 (typical) | 0.0 | 0.0 |
| duty_mismatch | 3 | 4.6 | 4.6 | 1.7 (typical, sample 1) | 4.1 | 1.5 |
| idle | 3 | 4.0 | 4.0 | 1.6 (fast) | 3.5 | 1.4 |
| lane | 3 | 51.0 | 63.8 | 18.5 (fast) | 56.8 | 16.5 |
| lane2g | 1 | 14.8 | 19.4 | 14.8 (typical) | 17.3 | 13.2 |
| logic | 1 | 10.3 | 12.0 | 10.3 (typical) | 10.7 | 9.2 |
| mode_change | 3 | 4.8 | 4.8 | 1.9 (fast) | 4.3 | 1.7 |
| model | 3 | 26.7 | 25.6 | 9.1 (fast) | 22.8 | 8.1 |
| reset | 1 | 0.0 | 0.0 | 0.0 (typical) | 0.0 | 0.0 |
| sampler | 60 | 5.4 | 5.4 | 0.1 (fast, sample 20) | 4.8 | 0.1 |
| spine | 3 | 13.6 | 13.6 | 5.4 (fast) | 12.1 | 4.8 |
| tx_clocks | 3 | 15.6 | 15.6 | 5.7 (fast) | 13.9 | 5.1 |
| all | 92 | 161.9 | 179.8 | | 160.2 | |

The spec check took 21.6 minutes of wall time and the fault check 6.2 minutes. The table's CPU
sum stays below the measured total because the fault check's runs, the unit tests, the layout,
the drawn cells' configuration and the virtual environment's set-up are not in it.

## What was cut

Each change below was measured with the old and the new deck side by side on the same machine,
and the figures before and after are in the note named.

| change | CPU time saved | figures moved by at most | note |
| --- | --- | --- | --- |
| deskew sweep at five cycles for most codes, aperture search without resets | 32 to 37 % a run, seven runs a CI | 0.2 ps, 0.02 points | `doc/notes/deskew-run-time.md` |
| lane deck at trtol 10 | 11 % of the iterations, 10.5 % of the CPU time of a part | 0.5 ps on ck16, 2.5 mV on the RX pad, eye 0.25 mV and 0.002 UI | `doc/notes/lane-run-time.md` |
| tx_clocks at trtol 10 | 12 % of the iterations (20 ns of tx_clkgen) | 0.3 ps, except 3.2 ps on the shortest phase across changes | the deck's comment |
| spine bench, trapezoidal instead of gear | 15 to 20 % | 0.33 ps, 0.07 points | `doc/notes/spine-run-time.md` |
| mode_change bench, trapezoidal instead of gear | 14 to 30 % | 3.1 ps on phases, 4.1 ps on parks | `doc/notes/spine-run-time.md` |
| model's tx_clkgen deck stops after its last read edge, its spine deck at trtol 10 | 1 to 7 % | 0.11 ps | `doc/notes/model-block-cost.md` |
| model bench's supply-step tx_clkgen runs at the trained setting and its tap 0 only | 70 % of those two runs, about 1 CPU-minute a corner | nothing (same delays to the last digit) | `doc/notes/model-block-cost.md` |
| deskew bench's aperture search starts its operating points with gmin stepping (noopiter) | 2.8 to 4.1 % of the iterations of every deskew run, the model's included | nothing (same table to the last digit) | `doc/notes/deskew-run-time.md` |

With the last two changes the lane bench at typical (`lane_bench.py` by hand on the extracted
cells, block runs three at a time) kept Q and tap 1 and read 128 bits with no error, an eye of
133.42 mV and 0.928 UI, model errors of 1.13 and 0.34 % and energy of 11.43 pJ/bit, as in the
README's table of results. Its deskew block run took 181 CPU-seconds and its three lane parts 320,
283 and 287.

## What was tried

- A trtol of 15 in the lane: 5.7 % less CPU time than 10, but ck16 moved by 1.4 ps and the RX pad
  by 3.9 mV. A 40 ps ceiling in the lane took 3 % more CPU time, since the truncation error, not
  the 25 ps ceiling, sets its step (about 9 ps on average).
- In tx_clocks, a 30 ps step limit in the settings and reset runs in place of 15 ps (13 % less
  CPU time at typical, but cf's delays moved by up to 6.5 ps), and a looser trtol in the change
  run alone (`doc/notes/tx_clkgen-park-timing.md`). Neither was kept.
- trtol 10 in the spine bench (its duty moved by 0.057 points at fast) and in the deskew bench,
  whose 20 ps print step sets every step so that it made no difference.
- Trapezoidal integration in duty_mismatch and clk_rx, which saved under 8 %.
- trtol 10 in the model's pulse deck: 12 % less CPU time, but the eye moved enough to change a
  tap's code, because the model takes the middle code of a run of codes with equal margin.
- All eight tx_clkgen settings in one stepped transient: cheaper per setting but less accurate,
  and accurate only with more simulated time than the eight short runs.
- Earlier: optran as the first operating-point method, and nodesets on tx_clkgen's inner nodes.
- noopiter for the whole deskew deck: the slow sweep's delays moved by up to 0.2 ps and
  duty_worst_pct by 0.04 points, so only the search runs take it.
- A shorter stop for the model's spine deck: at typical the far tap's ckb and high-time reads end
  at 24.97 ns of its 25 ns, so any cut reads other cycles.

## What comes next

- The lane bench is the largest share (63.8 of the table's 179.8 CPU-minutes, raw), and every one of its runs evaluates about 1,700 PSP
  devices at every Newton iteration, so its cost goes with device count and time steps. Its three
  parts reach their first compared word 15.5 to 17.6 ns into the run and end 0.9 to 3.0 ns after
  the last word is read. A stop set from the word clock's own phase would save up to 7 % at fast.
  ngspice's `stop when` with `resume` adds a time point where it pauses, so every later step
  moves, and the eye fold, the energy window and the clock offsets all read to the end of each
  run, so this cut would move figures (a small test deck, not the lane).
- Ordering the long tx_clocks runs ahead of the short benches would shorten the tail of the CI's
  wall time, which they now end.
- Dropping the code 20 anchor from the model's spine deck moves the model's table by at most
  0.68 ps and leaves taps 8 and 16 on their codes at every corner (the model replayed on the block
  runs of the run on f546f70), for about 15 % of that deck.
- A leaner tx_clkgen control path, which carries about 40 % of tx_clkgen's 388 transistors.
- The lane, model and logic benches each run the model's five block decks, and the deskew bench
  runs the same deskew deck, so at typical the deskew deck runs four times and the other block
  decks three times, and at slow and fast three times and twice. On the first drawing at typical
  the block runs took 85 (pulse), 167 (spine), 203 (deskew), 38 (tx_clkgen) and 19 (sampler)
  CPU-seconds, so the repeats cost about 44 CPU-minutes a CI; on the hand-drawn cells the lane's
  took 69, 122, 100, 50 and 11 (whole CI on 59e6114), about 30 CPU-minutes of repeats, the fault
  check's reruns not counted. Sharing them needs
  one set of block runs a corner that every bench reads, which separate benches cannot do today.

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
| cheaper deskew sweep, trtol 10 in the lane and tx_clocks, trapezoidal spine and mode_change | 35c8dae | 192.1 | 29.3 | 24.4 |
| model block decks a few percent cheaper | 8764c33 | 195.2 | 30.7 | 25.7 |
| the logic, its bench and reset test, the logic's fault (a faster machine: scaled by 46/75) | 0ea1407 | 121.2 | 18.4 | 14.2 |
| the model bench at every corner, lane2g, the model's fault (scaled by 46/65) | b36cad0 | 135.8 | 19.6 | 12.6 |
| drawn bit_clkbuf and samplers in every bench, the layout's configuration (scaled by 46/121) | df58538 | 112.0 | 15.9 | 9.2 |

The table above gives each run as it was recorded: raw, except the last three rows, which were
scaled by the lane bench's pulse block run and understate the time at reference speed (finding
P8). The table below scales by the speed reference deck.

| run | commit | CPU-minutes, raw | wall minutes, raw | lane at fast, minutes, raw | speed reference, CPU-seconds | CPU-minutes and wall minutes at reference speed |
| --- | --- | --- | --- | --- | --- | --- |
| the first drawing in every bench | df58538 | 294.6 | 41.9 | 24.3 | not run then | 262 and 37 (finding P8) |
| hand-drawn cells, trim legs 0.45 um (model_margin missed at typical) | 494fba8 | 198.1 | 28.6 | 18.8 | 29.2 | 210.3 and 30.3 |
| hand-drawn cells, trim legs 0.4 um | 59e6114 | 195.4 | 28.7 | 18.2 | 30.4 | 199.2 and 29.3 |
| the same figures, guard ring in the shared primitive | 194362e | 198.3 | 29.1 | 18.5 | 34.8 | 176.6 and 25.9 |

The run on 2 cores has not been made. At 198 CPU-minutes on this machine it should take about
an hour and a half there. The block and review benches (`make review`) and the crossed corners (`make
crossed`) are not part of CI.
