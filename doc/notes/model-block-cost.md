# Model: cost of the block simulations

The model runs its block simulations at every corner before the lane deck, and together they are
meant to stay near 8 CPU-minutes a corner. Two of them started far above that.

## What failed

- The first pulse deck ran 94 ns at a 2 ps print step, with the two neighbours pulsed in the same
  transient as the victim's isolated bits. It took 618 CPU-seconds at typical (schematic, run by
  hand with the corner's header). The print step bounds ngspice's time step, and the neighbour
  windows lengthened the run by a quarter.
- The sign-off deskew bench (benches/deskew.sp) holds each of the 32 codes for ten clock cycles
  in one 401 ns transient, then bisects the aperture at three codes. Run through the corner's
  header for the model, it had used about 6 CPU-minutes at typical when we stopped it.

## Fix

- The pulse deck now prints at 10 ps. The isolated bits that sit at the same place in both runs
  (odd 1, even 0, odd 0) agree with the 2 ps run within 0.5 mV in every cursor.
  The neighbours' coupling comes from two ac runs of the same deck (20 MHz to 40 GHz), and the
  model turns it into a time response by inverse transform, since the trace, pads and
  terminations are linear at these swings. The ac response of one neighbour bit agrees with
  the transient one of the first deck within 0.3 mV at its peaks (2.4 to 2.9 mV at typical).
- The model had its own deskew deck (model/decks/deskew.sp). It held each code for five
  cycles instead of ten and reads the last. A first version held three cycles and read 4.6 ps
  short of the sign-off bench at code 16 and 5.4 ps short at code 24 (typical). The first cycle
  after those major carries is about 30 ps off, and the error fades over a few nanoseconds, as
  the 1 ns bias time constant of the coupled inverters would make it. With five cycles the
  shortfall there is 2.3 and 2.4 ps, and within 1 ps at the other codes we compared (0, 15, 23,
  25). The deck bisects the aperture at codes 0 and 31 only, to about 1.3 ps, and takes the
  offset from ck's crossing to the aperture as linear in code in between, as the sign-off bench
  does between its three codes.

In the lane bench's run at typical (schematic) the four block runs took 188 CPU-seconds (pulse),
85 (spine), 215 (deskew) and 17 (sampler bench), 8.4 CPU-minutes in all, on a machine that was
running other simulations at the time. At slow the model's own run took 178, 100, 216 and 16.

The short deskew deck later proved up to 6.5 ps off the bench at slow after the carry into code 24
(doc/notes/deskew-run-time.md). Once the bench's own aperture search got cheaper, the model's
deck copied the bench's sweep and search, and then gave way to the bench itself: the model runs
benches/deskew.sp, about 4 CPU-minutes a corner.

## Cheaper block decks (35c8dae)

The whole CI on 35c8dae took 192.1 CPU-minutes against a budget of 180, so we looked for CPU time
in the model's three block decks that does not move the model's figures. Every candidate was
judged on the model's own figures from `signoff sim signoff/slice.toml model_blocks` at the
three corners (schematic), against the lane bench's log of the whole CI on 35c8dae. CPU times
below come from the old and new deck run by hand side by side with the corner's header, because
the machine's speed drifts by 20 % between runs. The unchanged pulse deck took 108 CPU-seconds in
our run at typical against 138 in the CI, and 134 against 127 at slow.

We kept two changes:

- tx_clkgen.sp stops each setting's run earlier, by 75 ps for each coarse tap short of 3 and by
  295 ps more at I. The last edge read at (1, 3) keeps its 0.45 ns margin at slow, and every
  other setting keeps more. Every cf_delay is unchanged to the last printed digit at all three
  corners. The deck takes 2 to 7 % less CPU time: 110.6 against 119.2 and 75.9 against 81.2
  CPU-seconds at typical, 123.8 against 128.6 at slow and 153.9 against 157.3 at fast.
- spine.sp runs with trtol=10. Every tap moves by under 0.11 ps, but the gain is small, because
  the 10 ps step limit sets nearly every time step (2,150 points against 2,164 at typical, 2,097
  on both at slow, 2,314 against 2,479 at fast). It took 125.5 against 134.7 CPU-seconds at
  typical, 157.7 against 158.9 at slow and 202.8 against 213.8 at fast.

| Figure | typical before | typical after | slow before | slow after | fast before | fast after |
|---|---:|---:|---:|---:|---:|---:|
| qsel, cd | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| tap codes 1 to 16 | 13 to 11 | same | 3 to 2 | same | 24 to 22 | same |
| largest change of tap_N_dclk0_ps | | 0.105 | | 0.033 | | 0.054 |
| tap_16_dclk0_ps | 237.010 | 237.046 | 307.167 | 307.177 | 186.791 | 186.748 |
| cf_delay_1_3_ps | 640.401 | 640.401 | 785.559 | 785.559 | 548.283 | 548.283 |
| tap_spread_ps | 10.8187 | 10.8286 | 9.87511 | 9.87439 | 11.7926 | 11.8037 |
| far_tap_duty_pct | 50.6719 | 50.6686 | 50.9679 | 50.9678 | 50.5893 | 50.5873 |
| vs_mv | 227.754 | 227.754 | 228.143 | 228.143 | 231.071 | 231.071 |
| opening_even_ui | 0.808833 | 0.808833 | 0.786759 | 0.786759 | 0.822408 | 0.822408 |
| opening_odd_ui | 0.808789 | 0.808789 | 0.782865 | 0.782865 | 0.823453 | 0.823453 |

Every tap's code is the same at each corner, and so is every cf_delay. The after columns are the
runs build/cpuC/typical_final, build/cpuC/slow_final and build/cpuC/fast.

| Block run (CPU-seconds, model_blocks log) | typical | slow | fast |
|---|---:|---:|---:|
| pulse, CI on 35c8dae | 138 | 127 | 155 |
| pulse, unchanged deck, our run | 108 | 134 | 127 |
| spine, CI on 35c8dae | 155 | 141 | 178 |
| spine, our run | 123 | 150 | 140 |
| tx_clkgen, CI on 35c8dae | 122 | 112 | 130 |
| tx_clkgen, our run | 99 | 116 | 106 |

### What did not work

- trtol=10 in pulse.sp took 12 % less CPU time (104.7 against 119.7 CPU-seconds at typical, with a
  save list) and moved v(rxpad) by up to 2.3 mV on the pulse edges (0.3 mV rms). That opened the eye
  by 0.003 UI and turned tap 16's code from 11 to 12 at typical. With trtol=8 (4 % less CPU time)
  and the spine change, tap 8 went from 2 to 3 at slow. A tap's code is the middle of a run of codes
  with equal margin, so an eye that moves by a couple of picoseconds can move it. The pulse deck
  keeps the default trtol. The save list alone gave the same waves and no gain.
- trtol=10 in tx_clkgen.sp moved cf_delay_1_1_ps by 0.91 ps at typical. That deck has a 20 ps step
  limit, and tx_clocks, where trtol=10 holds within 0.3 ps, has 15 ps.
- Stepping the eight settings in one transient, as the tx_clocks settings run does, did not pay. A
  change came every 6.25 ns from 5.625 ns, and each setting was read on ci's first two rises from
  3.125 ns after its change. The first cycle after the park reads up to 1 ps away from the second,
  so the delays came up to 0.45 ps from the static ones and the two reads differed by up to 0.98 ps
  (0.43 static). Reading a cycle later needs 7.5 ns a setting, 58 ns in all against 46 ns, which
  costs more than the seven operating points it saves (eight 40 ps runs of the deck took 19.7
  CPU-seconds).
- A 15 ps step limit in spine.sp, with trtol=10, moved the clock pad and the taps by up to 0.93 ps
  at typical.

## Supply-step runs at the trained setting only

The model bench ran tx_clkgen twice more at each corner, at the TX supply 30 mV below and above
the corner's, for the coarse taps' drift. Those two runs took all eight settings, but the drift
reads only the trained setting and tap 0 of its qsel (`coarse.tap_change`). The deck now takes a
mask of settings (`settings`, one bit at 4*qsel + cd, all eight by default), and the two runs go
side by side after training on those two settings alone. Each setting is its own transient from
reset, so leaving the other six out changes nothing in the two that run.

Old and new runs were made side by side on the same machine, ngspice alone on the deck that the
model writes, extracted bit_clkbuf and samplers:

| case | old, eight settings (CPU s) | new, two settings (CPU s) |
| --- | ---: | ---: |
| fast, -30 mV, (1, 2) and (1, 0) | 45.2 | 13.3 |
| typical, -30 mV, (0, 3) and (0, 0) | 43.2 | 11.8 |

Every cf_delay that both printed is the same to the last digit, at fast 30 mV below and at
typical at both ends of the step (the typical ends of the model bench below against old runs made
beside it). The new deck with its default mask printed all eight delays of the old one to
the last digit at fast.

We then ran the model bench with the change at each corner (`lane_bench.py --margin` by hand on
the extracted cells, block runs three at a time). Every figure below equals the whole CI's in
the README's model bench table to its printed digits:

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| kept setting | I, 3 | Q, 0 | Q, 2 |
| tap_change_ps, drift_ps | 31.6325, 25.8162 | 0, 10 | 14.465, 17.2325 |
| margin_ui (centre, early, late) | 0.696151 (0.778763, 0.696151, 0.705853) | 0 | 0.733081 (0.788225, 0.733081, 0.752318) |
| trained bits (held) | 16 (16) | 6 (5) | 16 (16) |
| supply-step runs, CPU seconds | 25 | 13 | 25 |

The two runs took 25, 13 and 25 CPU-seconds in these benches against about 87 before, so the
model bench saves about 60 CPU-seconds a corner on this machine, and 75 at the slow corner,
where the kept setting is tap 0 and each run has one setting. The bench waits about 13 s
longer, because the runs can start only once training has ended.
