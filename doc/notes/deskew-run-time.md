# Deskew bench: run time

The deskew bench has two parts: one sweep transient over the 32 codes, which gives the delay to
ck and the duty of ck and ckb, and the aperture search at the six probe codes. It runs four times
in CI and once more at each corner inside the lane bench, so its cost counts seven times.

On f546f70 one run took about 224 CPU-seconds at typical (a scratch copy of the deck with CPU
readings added, schematic). The sweep transient took 172 of them, for 21,844 time points of 3.5
Newton iterations each, and nearly all of that is device evaluation. The search took 50 in 20
runs, each with about 0.6 s of reset and 1.9 s of transient, operating point included.

## Sweep schedule

We saved the sweep's waves at each corner and read the delay after every rising input crossing
within a code. After a step it closes on its ninth-crossing value by a factor of about 0.55 a
cycle. The table gives the delay at the fifth crossing less that at the ninth (ps).

| corner | worst other code | code 0 | code 1 | code 8 | code 16 | code 24 |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 0.08 | 0.66 | 0.02 | 0.14 | -0.79 | -0.23 |
| slow | 0.17 | 1.54 | -1.03 | 0.17 | -1.89 | -0.57 |
| fast | 0.02 | 0.26 | 0.00 | 0.07 | -0.34 | -0.12 |
| slow, -20 C | 0.13 | 2.47 | -1.27 | 0.20 | -1.33 | -0.37 |

Code 0 settles from the balanced start, and codes 8, 16 and 24 follow a carry into bit 3 or 4.
Code 1 holds the data step of Vdata at 20 ns (tstep), after which the even sampler decides high
on every edge. At slow this moves ck's delay by 1.7 ps at the seventh crossing of code 1. A
scratch run of codes 0 and 1 at slow with the step moved to 1 us showed no such jump. Five cycles
at every code would therefore move code 16 by up to 1.9 ps and code 1 by up to 1.3 ps.

The sweep now holds five cycles at most codes and nine at codes 0, 1 and 8 and at the six probe
codes, 192 cycles in place of 288. The probe codes keep nine because the search window is placed
from their delay. A changed delay moves the printed aperture at a probe code by twice the change
until the window crosses a cell edge, where the offset jumps by a cell (2.7 ps).

- PULSE sources can't hold codes for different times, so the code sources are now PWL sources
  that the control section fills with the staircase. With nine cycles at every code, the deck
  printed every figure of the CI run at typical to the last digit.
- Measure results keep seven significant digits, so a delay read after 100 ns is rounded to
  0.1 ps and one read earlier to 0.01 ps. Codes 8 to 12 are now read before 100 ns, and this
  alone moved their delays by up to 0.1 ps.
- Where a code holds five cycles, its duty is taken over four cycles instead of eight. The first
  cycle after a step reads up to 0.3 points high on ckb, so such a duty can read up to
  0.06 points higher. duty_worst_pct rose by 0.02 points at fast and at slow with -20 C, and at
  -20 C the worst code moved from 15 to 14.
- Four cycles at the short codes were judged on the saved waves instead of a run. The delays
  would move by up to 0.27 ps at slow before the rounding, and a code's duty by up to 0.10 points
  at slow with -20 C, so we stayed with five.

## Aperture search

The aperture is the data-step time at which the even sampler's decision flips, found on a grid of
128 cells of 2.7 ps. The search starts near the expected cell, widens by doubling until one run
decides high and another low, and then halves between them. As long as the decision flips once
inside the window, it ends on the cell that a bisection of the window finds. The offset averages
the ck edge over the runs made. That edge moves by up to 0.3 ps when the data step falls on its
crossing (code 0 at slow with -20 C), so another set of runs can move an offset a little.

- The circuit is no longer reset between runs. The code and data sources are altered, and each
  transient then starts its operating point from the last solution. At code 23 at typical, on
  cell 87, ck differed by 1.2 pV from a run after a reset and the decision was the same. The
  earlier version of this note saw that step decided the other way with the data source
  altered, but we could not reproduce it. With no reset at all, the six offsets matched the CI
  run to the printed digit at all four cases.
- Code 0 still starts at the cell 25 ps after the crossing. Each later probe starts one cell
  above the previous probe's flip instead of on it, because the flip moved up by zero to four
  cells between probes at every corner. The search then takes 16 runs at typical, 18 at slow and
  fast and 26 at slow with -20 C, against 20, 24, 22 and 28. The offsets moved by at most
  0.011 ps (aperture_offset_31_ps at fast).

## Figures

Old figures are from the whole CI run on f546f70, new ones from
`signoff sim signoff/slice.toml deskew --corner C --at temp=T` with the new deck (schematic). The
last row gives the largest difference of any aperture_ps_N and the code where it falls.

| figure | typical | slow | fast | slow, -20 C |
| --- | --- | --- | --- | --- |
| range_ps | 206.330 / 206.330 | 224.400 / 224.400 | 177.171 / 177.161 | 259.814 / 259.814 |
| max_step_ps | 7.806 / 7.846 | 8.832 / 8.922 | 6.944 / 6.953 | 9.784 / 9.784 |
| min_step_ps | 5.639 / 5.639 | 5.518 / 5.318 | 4.665 / 4.663 | 6.671 / 6.671 |
| ck_range_ps | 197.260 / 197.260 | 218.840 / 218.840 | 172.660 / 172.660 | 243.630 / 243.630 |
| aperture_offset_0_ps | 21.016 / 21.016 | 31.638 / 31.638 | 9.129 / 9.129 | 52.541 / 52.541 |
| aperture_offset_16_ps | 25.537 / 25.537 | 32.869 / 32.869 | 11.521 / 11.521 | 59.052 / 59.052 |
| aperture_offset_31_ps | 30.086 / 30.086 | 37.198 / 37.198 | 13.640 / 13.630 | 68.726 / 68.726 |
| duty_worst_pct | 50.7954 / 50.7954 | 51.1992 / 51.1992 | 50.8976 / 50.9151 | 51.4273 / 51.4440 |
| duty_worst_code | 16 / 16 | 16 / 16 | 29 / 29 | 15 / 14 |
| aperture_ps_N, largest difference (ps) | 0.10 (code 21) | 0.20 (code 22) | 0.08 (code 9) | 0.20 (code 20) |

Every row verdict is unchanged. The remaining differences come from the shorter holds and the
rounding above. The largest is 0.2 ps, on several apertures and on min_step_ps at slow, where code
30 holds five cycles and code 31 nine.

## CPU time

Each pair of runs below went side by side, old deck and new, as ngspice alone on the deck that
signoff wrote for the case (`/usr/bin/time -f %U ngspice -b run.sp` with signoff's start-up file),
while other jobs shared the machine. The old deck took 219 and 253 CPU-seconds at slow on two
such occasions, so a single figure is good to about 10 %.

| case | before (s) | after (s) | change |
| --- | --- | --- | --- |
| typical | 231.2 | 147.6 | -36 % |
| slow | 219.5 | 138.7 | -37 % |
| fast | 243.7 | 161.2 | -34 % |
| slow, -20 C | 281.4 | 192.0 | -32 % |

The four signoff runs of the new deck in the table of figures took 161.6, 163.5, 167.8 and
181.7 CPU-seconds (typical, slow, fast, slow at -20 C), signoff's own work included, three of
them at once. Over the seven runs of a CI pass, four rows and one lane model run at each corner,
the pairs above save about 580 CPU-seconds (35 %).

## Model deck

The model once had its own deskew deck, which held four cycles a code and bisected codes 0 and 31
only. Its table differed from the bench's by up to 6.5 ps at slow (code 24), mostly at codes 16
and 24, where a stage B segment switches in and the bias settles slowly. The model now runs
benches/deskew.sp itself, as it runs the sampler bench, and reads the bench's own aperture_ps_N
and the three aperture_offset figures, so the lane's codes come from the table that the deskew
rows judge at the same corner.

## Truncation tolerance

We ran the deck with `.option trtol=10` against ngspice's default of 7 in all four cases, and
every figure it prints matched the whole CI run on 35c8dae to the last digit. The transients took
the same time points and the same Newton iterations within five. Both transients give a 20 ps
print step and no step limit of their own, so ngspice caps the step at 20 ps and the truncation
error never sets a step in this deck. The deck keeps the default tolerance.

| case | time points | CPU seconds, trtol 7 | CPU seconds, trtol 10 |
| --- | --- | --- | --- |
| typical | 18,221 | 104.1 | 91.2 |
| slow | 18,696 | 119.2 | 113.9 |
| fast | 18,610 | 120.1 | 119.7 |
| slow, -20 C | 20,632 | 134.5 | 133.9 |

Each run was `/usr/bin/time -f %U ngspice -b run.sp` with signoff's start-up file on a copy of
the deck that signoff wrote for the case in that CI run, with `rusage all` added at the end for
the counts (schematic). The two runs of a case went one after the other, about two minutes
apart, with five to seven other simulations on the machine. With equal step counts, the gap at
typical is the machine's drift.

## Search runs without plain Newton

Every operating point of this deck fails ngspice's 100 plain Newton iterations and then
converges by dynamic gmin stepping: 26 of 26 at typical, 32 at slow, 22 at fast and 40 at slow
with -20 C (extracted bit_clkbuf and samplers). The search now sets noopiter before its first
run, so each of its operating points starts with gmin stepping, as the sampler bench's do.

We first set noopiter for the whole deck. Every figure at typical, fast and slow with -20 C was
unchanged, but at slow the sweep took 32 more iterations and one more time point, its delays
moved by up to 0.2 ps from code 3 on, aperture_ps_N by up to 0.27 ps, max_step_ps from 7.583 to
7.497 ps and duty_worst_pct from 47.115 to 47.077 %. The sweep therefore keeps ngspice's default
start, and only the search runs skip the plain Newton attempt.

| case | iterations, old | iterations, new | change |
| --- | ---: | ---: | ---: |
| typical | 74,623 | 72,223 | -3.2 % |
| slow | 79,308 | 76,308 | -3.8 % |
| fast | 70,696 | 68,696 | -2.8 % |
| slow, -20 C | 91,592 | 87,792 | -4.1 % |

The transient iterations and time points are the same in each pair, and so is every printed
figure and the whole delay table (delay, aperture, duty of ck and ckb, probe offsets and search
counts) to the last digit. Each run was the deck that the model writes for the corner, run by
hand with `rusage all` added (the slow, -20 C case with the header's temperature changed), with
up to two other simulations beside it. The old and new deck at slow with -20 C, run again side by
side while the machine carried a load of 8 to 13, took 257.0 and 250.5 CPU-seconds (2.5 % less),
with the same counts and table. At about 2.4 ms an iteration the change saves 5 to 9 CPU-seconds
a run, and the deskew deck runs about a dozen times a CI (four rows, and the block runs of the
lane, model, lane2g and logic benches), the fault check's reruns aside.
