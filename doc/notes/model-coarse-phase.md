# Model: the coarse phase of the forwarded clock

The model now places the forwarded clock at each of the eight (qsel, cd) settings of tx_clkgen
and keeps the one that the training logic would keep. The lane bench runs the transistor lane at
that setting.

## Design

- A block run of tx_clkgen alone (model/decks/tx_clkgen.sp) gives cf's delay against ci at each
  setting. The cell is driven from a 1.6 GHz pair behind 50 ohm with 37.5 ps edges and loaded as
  in tx_clocks. Each setting is static from before reset in its own short transient, and the
  delay is cf's rising mid-supply crossing less ci's, read after ci's second and third rises.
  The two reads must agree within 2 ps.
- Every sampling phase of the model gains cf's delay at the setting. The spine deck drives cf
  from ideal sources on the data driver's edges, so the delay at I and tap 0 is new as well.
  A phase that passes a slot boundary samples the next slot, with the other parity.
- For each setting the model takes every tap's centring code as before (the code whose weaker
  sampler has the most margin). It keeps the setting with the most taps at codes 2 to 29, then
  the fewest coarse taps, then the held taps' median code nearest 16, and on a last tie I.
- At the typical corner the same choice is printed for 2.0 Gb/s with the prefix rate2g0_. There
  is no 2.0 Gb/s pulse response yet, so the middle of the 500 ps slot stands in for the eye
  centre, Q counts as 250 ps and the coarse taps keep their delay.
- The lane runs at the chosen qsel, cd, code16 and code8. The word clock moves with cf and with
  tap 8's deskew code, so the bench moves tsettle by both, plus 1 ns (see below). The lane
  prints each sampler's sampling instant (ck16 or ckb16 rising plus the ck-to-aperture offset at
  code16) against the centre of its own eye.

The deskew bench prints the ck-to-aperture offset at codes 0, 16 and 31 only, so the lane takes
it linearly in between. That can miss a jump of up to 1.4 ps where a stage B segment switches in.

## Results

From `signoff sim signoff/slice.toml lane --corner C` (schematic, tx_clkgen and bit_clkbuf as
they stood in the working tree at each run). The whole sign-off run on commit 54c1bd6 gave the
same typical and slow figures, and at fast: cf_delay -5.8, 78.1, 161.1, 237.1 ps at I and
304.8, 390.3, 474.3, 548.3 ps at Q; setting I and tap 0; codes 24 to 22; no tap outside; D_clk(0)
172, 177 and 183 ps; margin_ideal_ui 0.813; no bit error in 128; eye 129.7 mV and 0.931 UI;
model errors 1.2 and 0.9 %; sampling instants 1.9 and 3.6 ps after the eye centre; lane deck
947 + 953 CPU-seconds, whole bench 28.5 wall minutes.

| figure | typical | slow |
| --- | --- | --- |
| cf_delay at (0, 0), (0, 1), (0, 2), (0, 3) (ps) | -8.1, 110.0, 227.7, 330.6 | -11.1, 158.6, 326.5, 476.7 |
| cf_delay at (1, 0), (1, 1), (1, 2), (1, 3) (ps) | 303.0, 419.2, 537.2, 640.4 | 298.4, 468.6, 635.9, 785.6 |
| chosen qsel, cd | 0, 0 | 1, 1 |
| tap codes, taps 1 to 16 | 13 to 11 | 22 to 20 |
| taps_outside_codes_2_29 | 0 | 0 |
| D_clk(0) at taps 1, 8, 16 (ps) | 225, 230, 236 | 304, 308, 314 |
| margin_ideal_ui (10 ps early, late) | 0.798 (0.766, 0.766) | 0.772 (0.740, 0.743) |
| rate2g0 qsel, cd, codes, taps outside | 0, 0, 4 to 3, 0 | |
| lane codes code16, code8 | 11, 12 | 20, 21 |
| lane bit errors | 0 of 128 | 0 of 128 |
| eye height (mV), width (UI) | 131.8, 0.928 | 135.7, 0.909 |
| model height, width error (%) | 0.31, 0.52 | 2.13, 1.23 |
| sample_even_from_centre_ps, sample_odd_from_centre_ps | -0.6, 1.4 | -19.2, -17.1 |
| lane deck, CPU-seconds (two halves) | 765, 731 | 589, 652 |
| whole bench, CPU-seconds and wall minutes | 2,087, 18.6 | 1,787, 15.8 |

## Printed figures

| figure | meaning |
| --- | --- |
| qsel, cd | chosen setting |
| cf_delay_<q>_<c>_ps | cf rising less ci rising at each setting |
| tap_<i>_code, taps_outside_codes_2_29 | centring codes at the chosen setting |
| rate2g0_qsel, rate2g0_cd, rate2g0_tap_<i>_code, rate2g0_taps_outside_codes_2_29 | the same choice at 2.0 Gb/s (typical only) |
| sample_even_from_centre_ps, sample_odd_from_centre_ps | lane: sampling instant less the eye centre |

The lane's ck_odd_offset_ps now comes from ckb16's rising edge, which the deck saves, and no
longer from ck16's falling edge.

## Block run cost

The first deck read the third and fourth rises of ci in 6.6 ns runs with a 5.5 ps step limit.
On the earlier tx_clkgen (qsel only) it took 93 CPU-seconds at typical. A 20 ps limit took 44
and moved every delay by under 0.3 ps, so we kept it.

The retimed tx_clkgen with the coarse taps costs about three times as much per nanosecond. The
same deck took 152 CPU-seconds at fast, and at slow the cf edge after ci's fourth rise at (1, 3)
fell past the end of the run, so that measure failed. We tried two changes at fast:

| deck | CPU seconds | delays against the first deck |
| --- | --- | --- |
| 40 ps step limit, run to 7.0 ns | 130 | up to 3.7 ps off, 6.6 ps between the two reads |
| ci's second and third rises, run to 5.8 ns (kept) | 117 | within 0.15 ps, 0.16 ps between the reads |

At slow the last edge read now comes about 0.45 ns before the run ends. The kept deck is still
above the 90 CPU-seconds we aimed for at fast. One run that changes the setting every few cycles
would save the seven repeated resets, but a change parks cf for about a cycle and the retiming
adds its own latency, so each setting would need about five cycles, close to what a separate
run spends.

## Settling time of the lane

The first lane run at slow that completed chose (1, 1) with codes 20 and 21 and counted 6 errors
in 128 bits, with an open eye (0.909 UI, 134 mV). All six were in the first word of each half.
tsettle had moved by cf's delay only (12.97 ns), and the first word clock edge after it, at
13.28 ns, loaded bits from before the PRBS. tap 8's code adds 158 ps to the word clock, and the
edge also came about 0.25 ns later than the deck's own comment gives for code 0. The bench now
adds cf's delay, the deskew delay of code8 over code 0 and 1 ns. Read again with that settling
time (14.13 ns), the same run's waveforms give 0 errors in 128 bits.

Eight words must still be read by 56 ns, so at slow a clock shift of more than about 0.85 ns
(cf's delay plus tap 8's deskew delay) would leave seven words, and lane_post would fail.
