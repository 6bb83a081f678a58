# rx_sampler: cost of the offset bench

The sampler bench finds the trim code by a successive-approximation search at zero input, then
finds the input offset at six codes by bisection on the input: the trimmed code and its
neighbour (the residual offset is the smaller of the two), both ends of the trim range, and
codes 31 and 33 (the mid-scale step). It then runs one longer transient for the decision time.

The first version took three decisions in every transient (3.95 ns) and voted, and bisected
every code over ±150 mV in ten steps. That made 67 transients a sample and cost about 49 CPU
seconds a sample at typical, 48 CPU minutes for the 60 samples of sampler_offset.

## Changes

- Each search transient now takes one decision, on the clock's first rising edge, and stops at
  0.85 ns. The operating point is the sampler's reset state, so this decision has no history.
- Each code gets its own input window. The trimmed code and its neighbour are bisected over
  ±20 mV in 7 steps, which gives the residual offset to 0.31 mV. The ends and code 31 use
  ±150 mV (7 and 9 steps), and code 33 is searched in a 20 mV window above code 31's offset.
- A search that ends on a window edge reports the edge, so an offset beyond the window reads at
  least 20 mV and fails the row. The bench prints how many windows were clipped.
- The decision-time transient keeps its 4.6 ns with a 4 ps step limit instead of 2 ps.

A sample now takes 51 short transients and costs 12.5 CPU seconds at typical, 12.8 at slow
and 12.9 at fast (3 samples each), about 0.21 CPU minutes, so the 60 samples of the row take
about 13 CPU minutes.

## Check against the old bench

The same three mismatch samples at typical, schematic:

| sample | residual offset, old / new, mV | trim code | mid-scale step, old / new, mV | trim ends, new, mV |
| --- | --- | --- | --- | --- |
| 1 | 0.73 / 0.47 | 31 | 1.76 / 1.87 | -50.4, +73.8 |
| 2 | 0.44 / 0.47 | 32 | 2.64 / 2.65 | -50.4, +64.5 |
| 3 | 0.15 / 0.16 | 40 | 1.61 / 1.48 | -64.5, +52.7 |

The trim codes are the same, and the offsets agree within the two benches' resolutions (about
0.3 mV each), so the first decision after reset gives the same threshold as the vote over
three repeated decisions.

## Figures

Three samples at each corner (sampler bench, schematic):

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| residual offset, worst, mV | 0.47 | 1.41 | 1.09 |
| trim step at the trimmed code, largest, mV | 2.19 | 3.13 | 3.44 |
| mid-scale step (lsb_mv), range, mV | 1.48 to 2.65 | 1.16 to 2.41 | 2.49 to 3.04 |
| average step over the range (lsb_avg_mv), mV | 1.82 to 1.97 | 1.53 to 1.64 | 2.38 to 2.57 |
| trim range, low end, weakest sample, mV | -50.4 | -41.0 | -64.5 |
| trim range, high end, weakest sample, mV | +52.7 | +38.7 | +73.8 |
| decision time, slowest, ps | 152.4 | 223.9 | 109.9 |

## Row runs without the characterisation

The sampler_offset row reads only offset_mv, which needs the trim search and the bisections at
the trimmed code and its neighbour. The deck parameter characterise (0 unless set) now leaves out
everything else. The model of the slice sets characterise=1 and gets every figure it had before.

| characterise | transients a run | figures printed |
| --- | --- | --- |
| 0, the offset row | 6 search, 14 bisection | offset_mv, offset_resolution_mv, trim_code, trim_step_mv, search_clipped |
| 1, the model | 6 search, 44 bisection, 1 decision time | the five above, and lsb_mv, lsb_avg_mv, trim_low_mv, trim_high_mv, decision_ps, ck_cap_ff |

With characterise=0, search_clipped counts only the two windows at the trimmed code and its
neighbour.

Two further changes make each search transient cheaper without moving a decision:

- Every operating point of this deck fails the 100 plain Newton iterations that ngspice tries
  first and then converges by dynamic gmin stepping (all 3060 of the last CI run did). The search
  runs set noopiter, which skips the doomed attempt and cuts an operating point from 177 to 76
  iterations. The matrix is then ordered at a different first step, so the waveforms differ by up
  to about 5 nV. The decision-time run goes back to the default, and its waveform was identical to
  the last bit in a binary dump (typical, sample 1).
- Only v(q), v(ck) and i(vckm) are stored.

We kept the 0.85 ns run, the 0.2 ns clock delay and the 20 ps step. Each of them sets the time
points of every transient. Note that ngspice limits the step to tstop/50 (17 ps) when no limit is
given, so a shorter run would also change the step.

## Check and cost of the row runs

All runs are of the schematic. Every row run (20 samples at each corner, characterise=0) printed
offset_mv, offset_resolution_mv, trim_code, trim_step_mv and search_clipped exactly as in the last
CI run, and all 1200 search and bisection decisions came out the same. With characterise=1, all
eleven printed figures, the decision-time measures and the 50 decisions matched the last CI run
in samples 1 to 5 at typical, samples 1 to 3 at slow and fast, and in the model's runs without
mismatch at all three corners.

CPU seconds of one ngspice run, samples 1 to 3, the CI run's deck against the new one on the same
machine:

| corner | before, per sample | now, per sample |
| --- | --- | --- |
| typical | 18.9 to 20.8 | 5.4 to 5.9 |
| slow | 17.7 to 20.5 | 5.0 to 5.7 |
| fast | 21.7 to 22.2 | 6.1 to 6.9 |

The row's 20 samples took 113.5 CPU seconds at typical, 107.7 at slow and 129.6 at fast through
signoff, about 5.8 CPU minutes for all 60. Leaving out the 31 transients saves about two thirds of
a sample, and noopiter about a fifth of what is left. The model's run with characterise=1 takes
about 16 to 20 CPU seconds a corner.
