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
