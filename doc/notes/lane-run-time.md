# Lane: run time

The lane is the longest run in sign-off, and the lane command bench runs it after its block
simulations, so its deck has to stay short. One Newton iteration of the whole lane costs about
30 ms, more than three quarters of it in device evaluation, so the number of PSP transistors and
the number of time points set the run time. Linear R, L and C cost little.

## First run timed out

The first lane run stopped at the bench's 25-minute limit without a result. Two causes were found
by timing 8 ns pieces of the same deck by hand at typical:

- The deck held both a `.tran` line and `run` in its control block. In batch mode ngspice then
  runs the transient twice, once for the control block and once at the end.
- The deck has about 2,550 PSP transistors (the sixteen bit clock buffers alone are about 1,050)
  and 5,300 nodes, so one Newton iteration costs about 30 ms. A 5 ps print step limits the time
  step as well; 10 ps cut the run by a third. KLU and a looser reltol gave no gain.

We moved the transient into the control block, set the print step to 10 ps, and cut the run to
115 ns (28 ns of settling and 17 compared words). The lane then took 28 CPU-minutes at typical
on a loaded machine, and about 40 in later runs. The spine and clock-receiver decks had the same
double run and were changed the same way.

## Second cut

- Fourteen taps carry bit_clkbuf_front (the buffer's bias, input stage and a loaded copy of
  deskew stage A, 8 transistors) in place of a whole bit_clkbuf (65). Tap 16 (the victim) and
  tap 8 (rx_clkdiv) keep whole buffers on their own codes. The lane has about 1,840 transistors.
- The data driver leaves idle at 2 ns. Its idle load holds vs at the loaded level (see the
  tx_drv note on idle resume), so the operating point already has the regulator where the running
  driver needs it and both flying caps charged. vs is within its ripple from the first bit. The
  clock lanes still start from an unloaded regulator. Their vs settles by about 20 ns, and the
  clock arrival at tap 16 moves by under 4 ps after 10 ns.
- The settling time is now set by the pipeline. The first PRBS bit reaches the RX pad at about
  8.2 ns, and the first word clock edge after 12.5 ns loads a word of PRBS bits only. Sixteen
  words (128 bits) need 95 ns in all, against 115.
- The print step is 25 ps. Against 10 ps it cut the time points by a fifth, and the pad waveforms
  moved by at most 2.5 mV and the clock edges by about 2 ps.
- The neighbour patterns are B sources, which set no time-step breakpoints.

## Attempts that were dropped

Each was a 14 ns piece of the lane at typical, compared with the same piece at a 10 ps step.

| change | time points | largest change at the RX pad | at the clock edges |
|---|---|---|---|
| 25 ps print step (kept) | -22 % | 2.5 mV | 2.2 ps |
| and trtol=14 | -31 % | 7.0 mV | 4.5 ps |
| and the 1.6 GHz source as a B source without breakpoints | -29 % | 4.6 mV | 7.7 ps |
| both | -51 % | 9.2 mV | 9.7 ps |
| and gear integration | no fewer, five times the rejected points | | |
| and a smooth (tanh of a sine) 1.6 GHz source | 10 % fewer iterations, no less time | | |

We kept the accuracy of the 10 ps step rather than take the larger cuts. The operating point takes
about 1,600 iterations (dynamic gmin stepping) and 45 to 50 CPU seconds of every run.

## Timings

CPU time of `signoff sim signoff/slice.toml lane --corner C -j 1` (schematic, code 0 at taps 8
and 16, mid-scale trim), measured on the shared 8-core machine with six to seven other
simulations running. Each corner was run twice, before and after the last change to tx_drv's
charge gate.

| corner | CPU seconds | analysis seconds | time points | bits compared | errors |
|---|---|---|---|---|---|
| typical | 1,125 | 1,120 | 9,012 | 128 | 0 |
| slow | 1,024 | 1,047 | 7,551 | 128 | 0 |
| fast | 1,535 | 1,539 | 11,691 | 128 | 0 |
| typical, first run | 1,139 | 1,140 | 9,186 | 128 | 0 |
| slow, first run | 1,007 | 1,005 | 7,547 | 128 | 0 |
| fast, first run | 1,592 | 1,614 | 11,777 | 128 | 0 |

The target was about 12 CPU-minutes at the worst corner, and it is not met. Fast is the worst
corner at about 26 CPU-minutes, because its sharper edges need about 125 time points a nanosecond
against about 95 at typical. A further cut needs fewer transistors outside the data path (the two
clock lanes hold about 410 of the 1,840) or a looser step control, which the table above prices.

## Third cut

The whole CI took 211 CPU-minutes against 150, and the lane bench 37 minutes at fast against 25
for the longest run. Timing pieces of the decks by hand (ngspice `rusage all`) showed that device
evaluation is 87 % of the lane's transient time and the matrix under 7 %, at about four Newton
iterations a time point. What we changed:

- The KLU solver (`.option klu`) in the decks with a large matrix: the lane, spine, spine_front,
  clk_rx, duty_mismatch and idle benches and the model's pulse and spine decks. On 20 ns of the
  fast lane it took 301 CPU-seconds against 370 with the default solver, and 143 against 177 on
  6 ns of the spine. The waveforms agreed within 0.05 mV once the latches that start from a
  metastable operating point had resolved (before 12 ns, ahead of every read). On the small
  deskew deck it was slower (263 against 247 CPU-seconds), and on the sampler deck equal, so
  those decks keep the default solver. The first cut found no gain from KLU on the larger lane
  of that time.
- The five-transistor bit_clkbuf_front (see its note). On 12 ns of the fast lane the fourteen
  old front cells took 16 % of the transient time.
- tx_clock has its own driver and regulator enables, and the clock lanes leave idle at 1.5 ns
  (lane) or 2 ns (spine), so their regulators start at the loaded level. The spine now reads
  from 6.9 ns, not 12.9, and runs 19.4 ns instead of 25.4.
- The model's pulse deck starts its driver from idle and puts its first event at 10.75 ns, not
  24.5, and runs at a 20 ps step. The deskew deck holds each code for four cycles instead of
  five and runs at a 20 ps step. The four block runs go two at a time, longest first, so the
  lane bench waits about 4 minutes for them instead of their sum (about 7).

We also ran the whole CI with at most four checks at a time (commit b618aa3), because the deskew
run at typical had taken 7.6 minutes in the eight-at-a-time run of a47545b and 4.4 minutes by hand
with one other simulation beside it. Four at a time took 195 CPU-minutes against 199 and 51
minutes of wall time against 36, so the Makefile went back to signoff's default (one check a
core). The two runs and the one on a286aac also show that this machine's speed drifts: decks
that did not change at all took 11 to 20 % longer in b618aa3's run than in a286aac's (deskew
19.3 against 21.4 minutes over four runs, tx_clocks 8.0 against 9.6, sampler 16.7 against 18.7).

Tried and dropped, each on 20 ns of the fast lane against the same deck run at the same time,
or on 8 ns by its iteration count:

| change | result | against |
| --- | --- | --- |
| gear integration | 335 CPU-seconds | 301 |
| the 1.6 GHz clock as a B source without breakpoints | 332 CPU-seconds | 301 |
| a 50 ps time step ceiling | 336 CPU-seconds | 336 |
| abstol=1e-10, 8 ns | 3,560 Newton iterations | 3,631 |
| bypass=1, 8 ns (the PSP devices do not use it) | 117 CPU-seconds | 114, another time |

Without the clock lanes, 12 ns of the lane took 20 % fewer time points, so their edges set about
a fifth of the step count. They stay, because the clock reaches the samplers through them.

## Where the third cut left it

The whole CI took 195 CPU-minutes on b618aa3 and 191.1 on aed0339 (back at eight checks at a
time) against 211 on a286aac, on a machine whose speed drifts by 10 to 20 % between runs, and
150 is the bound. The lane bench took 28.3 and 28.8 minutes at fast (its lane deck 1,400 and
1,310 CPU-seconds, the rest mostly its block runs), against 25 for the longest run. The
lane deck at fast alone is within four minutes of that bound, so the next step must split the
transistor lane itself, for instance into two decks of 64 compared bits each that start together
from their own settling (about 16 % more CPU time and about 58 % of the wall time), or take
transistors out of the lane deck.

The other large shares in b618aa3's run, with four checks at a time, were the spine bench (23.6
minutes, with three whole bits of 430 transistors each beside its sixteen buffers), the deskew
bench with its fault rerun (21.4 and about 17), and the sampler bench (18.7, twenty samples a
corner, each bisecting the trim range
ends and the LSB as well as the trimmed offset that its row reads). None of them alone closes
the 41 CPU-minutes that remain.

## Fourth cut: two runs side by side

The lane bench now runs its lane deck twice at once, each run on one half of the PRBS7 period.
The first run sends every sequence from its first bit, the second from bit 64 (lane_words.py
writes each run's stimulus into its folder). Each run settles for itself and compares the eight
words after tsettle, so the two compare 128 bits, and with no errors the second run must find
the same alignment as the first. The eye folds the sampler input of both runs together, and the
model's eye is built from the bits that each run's TX pads carried. Each run lasts 56 ns instead
of 95, and the eighth word at slow is read at 54.9 ns.

| corner | whole deck, aed0339's CI run | two halves, lead runs on 73207d0 |
| --- | --- | --- |
| typical | 1,120 CPU-seconds | 649 + 669 |
| slow | 912 | 489 + 496 |
| fast | 1,376 | 811 + 789 |

Both runs were made by hand (`signoff sim signoff/slice.toml lane --corner C -j 1`), on a
machine with five other simulations running, schematic. The halves cost 8 to 18 % more CPU time
than the whole deck, as their settling is simulated twice, and the lane bench took 15.7, 11.9
and 18.1 minutes of wall time at typical, slow and fast against about 24, 20 and 29 before. Its figures at typical
were 128 bits with no error, eye 131.98 mV and 0.930 UI (132.0 and 0.928 before), model errors
0.49 % and 0.34 %, codes 10 and 10; at slow and fast 128 bits with no error, eye 134.0 mV and
0.912 UI and 128.2 mV and 0.934 UI (the same as before), codes 0 and 0 and 20 and 22.

After these runs the deck keeps only the vectors that the post-processing and its measures read.
On 25 ns of the typical lane that took 279 CPU-seconds against 288 with every vector kept, with
the same time points and identical waveforms, and half the memory.

The first attempt ended with a neighbour pad at 6 V near the end of the run. Its stimulus then
held only as many words as the run needed, and a B source's pwl() carries its last segment on
past its last point. That segment was a 60 ps edge wherever the last change of a pattern fell,
so lane_words.py now closes every pattern with a point at the end of its last period.

## Where the fourth cut left it

The whole CI on 4ffd312 took 103.8 CPU-minutes and 16.6 minutes of wall time on 8 cores, and the
lane bench 15.8 minutes at fast (doc/ci_time.md). The same code took 135.5 CPU-minutes and 20.5
minutes at fast in a later run, when every simulation on the machine ran about 30 % slower. Besides the two halves, the other benches got
cheaper without moving their figures beyond a few hundredths of a picosecond or a tenth of a
point: the deskew bench finds each aperture cell in 22 to 32 runs instead of 54
(doc/notes/deskew-run-time.md); the fault aims at deskew_decode, an operating-point check of
bit_clkbuf's decode, instead of rerunning the deskew sweep at three corners; the sampler's row
runs leave out the characterisation that only the model reads (doc/notes/rx_sampler-bench-cost.md);
the spine and duty_mismatch benches carry a bit's clock pins instead of whole bits
(doc/notes/spine-run-time.md); and tx_clocks, idle, clk_rx and duty_mismatch read settled cycles
from shorter runs. The model's deskew block costs a little more than before, because its old
four-cycle table missed the bench's by up to 6.5 ps at slow.

The lane bench is now about two thirds of the whole run, and the next issue adds the model bench
at every corner and a 2.0 Gb/s lane at typical, each with its own block runs.

## Three parts

The whole CI on 54c1bd6 ran the lane at fast for 28.5 minutes of wall time, over the 25 minutes
that any run may take. The bench now runs its deck three times side by side, from bits 0, 48 and
88 of the PRBS7 period, comparing 6, 5 and 5 words and stopping at 46, 41 and 41 ns (16 ns plus
5 ns a word, as the 56 ns halves did for eight words). The block runs go four at a time, so the
lane waits for the deskew run alone. With three at a time, in the CI run on 7eca433, the tx_clkgen
and spine runs on one worker outlasted it.

The first try found no operating point for the part that starts at bit 48, at typical and at
slow, by any of ngspice's methods including the transient one. The word lines held that part's
first word from time 0, and the operating point depends on the words at tx_ser's inputs. The word
lines now stay low until tword in every run, which c8 never samples, since its first falling edge
comes after tword. With that, all three parts find the same operating point at each corner, and at
typical in 673 iterations against 1,872 with the first words' bits.

| corner | eye height, eye width | sampling against the eye centre, even and odd | CPU seconds, three parts | same, two halves in the CI on 54c1bd6 |
| --- | --- | --- | --- | --- |
| typical | 131.78 mV, 0.928 UI | -0.57, 1.38 ps | 525 + 480 + 475 | 787 + 758 |
| slow | 135.76 mV, 0.910 UI | -18.70, -16.51 ps | 600 + 530 + 529 | 664 + 703 |
| fast | 129.64 mV, 0.931 UI | 1.95, 3.63 ps | 710 + 637 + 651 | 947 + 953 |

These are `signoff sim signoff/slice.toml lane --corner C` runs, schematic, with 128 bits and no
error at each corner, made while four to eight other simulations ran on the machine. The eye and
centring figures are within 0.1 mV, 0.002 UI and 0.6 ps of the CI run's two halves. At fast the
bench took 18 minutes of wall time, of which the block runs took 4.2. The three parts simulate
128 ns against 112 ns for two halves, because each simulates the 16 ns of start-up. The CPU
columns were taken under different loads and were not compared run for run.

## Truncation tolerance

The lane's time step is set by truncation error, not by its 25 ps ceiling. The first part at
typical (the deck that the CI run on f546f70 assembled, ngspice by hand with `rusage`) took 5,182
steps over 46 ns, about 9 ps each, and a 40 ps ceiling took 3 % more CPU time. We raised trtol from
ngspice's default of 7 to 10, as the idle bench already runs. Side by side on the same deck:

| trtol | CPU seconds | iterations | steps (rejected) |
| --- | --- | --- | --- |
| 7 | 598 | 20,039 | 5,182 (656) |
| 10 | 535 | 17,889 | 4,490 (403) |

Against trtol 7, the RX pad moved by at most 2.5 mV and its crossings by at most 1.0 ps, the TX
pads by at most 7.8 mV and 1.3 ps, ck16 and ckb16 by at most 0.5 ps and the word clock q4 by
0.5 ps. The whole bench at typical with trtol 10 (`signoff sim signoff/slice.toml lane --corner
typical`, schematic, 128 bits, no error) read an eye of 131.74 mV and 0.928 UI against 131.78 mV
and 0.928 UI in the CI run on f546f70, sampled -0.69 and 1.53 ps from the eye centre against
-0.57 and 1.38 ps, and chose the same setting and codes. Slow and fast were not run by hand with
the change. tx_clocks takes the same tolerance (12 % fewer iterations on a 20 ns run of tx_clkgen).

A trtol of 15, run side by side with 10 on the same deck, took 5.7 % less CPU time (467 against
495 seconds) but moved ck16 by up to 1.4 ps and the RX pad by up to 3.9 mV against trtol 10, so the
lane stays at 10.
