# Lane: early sampling at slow

At slow the model keeps Q and one coarse tap with codes 22 to 20, and the lane run at that
setting (code16 = 20) samples 19.2 ps (even) and 17.1 ps (odd) ahead of the centre of its own
eye. At typical, at I and tap 0 with code16 = 11, the same figures read -0.6 and 1.4 ps. Both
come from the lane bench in the whole CI run on 54c1bd6 (schematic). We traced the difference
along the timing chain, model against lane, at both corners.

## How we read it

Every time below is taken from ci's rising crossing at vdd/2 in the lane, and from the slot start
in the model, which the model takes to be the same edge. All figures are schematic.

- Model: the CI run's own pulse, spine, deskew and tx_clkgen folders, read back into the model
  without simulating, at the lane's setting and code16.
- Lane: the CI run's lane_wave.txt, and one rerun of its first-half deck to 22 ns with ci, cib,
  cf, cfb, the clock pads at both ends, tap 16, ck16 and ckb16 saved. The rerun's ck16 and
  rxclkp edges match the CI run's within 0.01 ps.
- Buffer in place: the CI run's spine deck with the tap 16 buffer at the lane's code, loaded
  with bit_load as in the model or with rx_bit (a 60 mV source behind 50 ohm on its pad, trim
  32), read as the model reads the spine deck (the last four cycles before 19 ns).
- Eye centres: the PRBS7 fold of the lane's own bits, for the lane and for the model's waveform
  of those bits.

## Where the offset sits

| segment (ps) | typical model | typical lane | difference | slow model | slow lane | difference |
| --- | --- | --- | --- | --- | --- | --- |
| cf rising less ci rising at tx_clkgen | -8.1 | -9.4 | -1.3 | 468.6 | 467.0 | -1.6 |
| cf to the RX clock pads (differential) | 699.9 | 699.9 | 0.0 | 888.2 | 891.8 | +3.7 |
| RX clock pads to tap 16 | 70.9 | 71.1 | +0.2 | 74.9 | 74.9 | 0.0 |
| tap 16 to ck16 at code16 | 218.7 | 217.9 | -0.9 | 356.2 | 339.5 | -16.7 |
| ck16 to the aperture | 24.4 | 24.1 | -0.3 | 33.7 | 34.0 | +0.3 |
| ci to the even sampling instant, modulo a UI | 380.8 | 378.8 | -2.0 | 571.5 | 556.8 | -14.7 |
| ci to the eye centre, modulo a UI | 379.0 | 379.4 | +0.4 | 568.6 | 576.1 | +7.5 |
| even sampling instant less the eye centre | +1.8 | -0.6 | -2.4 | +2.9 | -19.2 | -22.1 |

The lane's rows add up to within 0.4 ps of its measured sampling instant. Its tap 16 to ck16 at
slow is the CI run's dclk_ck_ps (436.8 ps) less the single-ended pad crossing's lead (22.35 ps) and
the pad to tap delay. The rerun to 22 ns reads 338.3 ps. The model's ck16 to aperture comes from
the deskew bench's table (six probed codes), the lane's from the straight line between codes 16
and 31 that lane_post is given.

At slow the lane's clock reaches the sampler 14.7 ps early and its data eye sits 7.5 ps late, both
against ci. The model's sampling instant lies 2.9 ps after its folded eye's centre and 0.9 ps
before its statistical one. The 13.5 ps in signoff/pending subtracts the 5.5 ps between the two
folded eyes, which in fact adds to the lane's 19.2 ps. On the lane's TX pad grid the lane samples
27.6 ps ahead of the model, and its eye is centred 5.5 ps ahead of the model's.

## Cause

### Tap 16 to ck16

The model adds the deskew bench's step from code 0 to code16 to the spine deck's tap 16 to ck16
at code 0, where the buffer drives bit_load. Neither part holds at slow.

| tap 16 to ck16 (ps) | typical, code 0 | typical, code 11 | slow, code 0 | slow, code 20 |
| --- | --- | --- | --- | --- |
| spine deck, bit_load | 144.1 | 215.1 | 207.1 | 346.4 |
| spine deck, rx_bit | 145.2 | 217.0 | 201.0 | 338.0 |
| deskew bench, input crossing to ck | 139.7 | 214.4 | 189.2 | 338.2 |
| lane | | 217.9 | | 339.5 |
| model (bit_load at code 0 plus the bench's step) | | 218.7 | | 356.2 |

- The deskew bench drives the buffer from a 0.31 V pair with 50 ps edges. The spine tap at slow
  swings ±272 mV differentially at 0.19 V common mode, with a 169 ps 20-80 % edge. With
  the faster drive the buffer is 11.8 ps quicker at code 0 and no quicker at code 20. The
  bench's step from code 0 to 20 is therefore 149.0 ps against 137.0 ps in place, 12.1 ps too
  large. At typical the same step is 2.8 ps too large (74.7 against 71.8 ps from 0 to 11). We
  read this as the input edge setting stage A's output edge while the deskew loads are light,
  with the stage's own RC taking over as the code adds load.
- bit_load is a linear 14 fF MIM cap on each phase. The real clock pins are mostly the samplers'
  latch tail gates, whose capacitance stays small until ck passes the threshold. At slow ck16
  rises slowly (220 to 255 ps from 20 to 80 % at code 20), so with the real pins it reaches vdd/2
  6.1 ps sooner at code 0 and 8.4 ps sooner at code 20. At typical the sign turns, and bit_load
  reads ck16 1.1 to 1.9 ps early, as the bit_load cell says.
- With rx_bit on ck16 the spine deck at code 20 reads 338.0 ps, and its ck16 waveform after the
  tap crossing lies within 2 mV of the lane's. The last 1.5 ps to the lane's 339.5 ps is about
  what the forwarded clock's long high time gives. The spine deck with cf high 5.6 ps longer
  (630.7 ps differential high time at the pads, 631.1 in the lane) reads 2.2 ps later at code 20
  (bit_load).

At typical both errors are small and of opposite sign, so the typical lane centres within 2 ps.

### TX clocks

- The pulse and spine decks drive tx_drv from bench sources with 37.5 ps ramps (22.5 ps from 20 to
  80 %) and an exact half period. In the lane at slow ci rises in 39 ps and cf in 33 ps (20 to
  80 %, 30 and 24 ps at typical), and ci - cib and cf - cfb stay high for 631.7 and 630.6 ps of
  the 1250 ps period (628.4 and 627.9 ps at typical).
- tx_drv's launch moves with its clock's edge. The pulse deck at slow with 65 ps ramps on ck and
  ckb (39 ps from 20 to 80 %, as ci) launches 8.1 ps later and puts the statistical eye centre
  6.7 ps later. In the lane, cf to the RX clock pads is 3.7 ps longer than in the spine deck at
  slow, where cf is slower than the bench's edge, and equal at typical.
- ci's long high time starts every odd slot 6.7 ps late against the even ones. We did not
  separate its share of the data eye's 7.5 ps from the edge rate's.
- cf leads ci by 1.6 ps (slow) and 1.3 ps (typical) more than the tx_clkgen deck gives. That deck
  loads cf and ci with 87 fF and 68 fF in place of tx_clock and tx_lane.

## Fix

The model now takes the tap-to-ck delay from whole buffers on the spine itself. In the spine deck
taps 13 to 16 carry whole bit_clkbuf at codes 31, 20, 10 and 0, each loaded with a bit's clock
pins (bit_clock_pins, which carries the samplers and the deser's first shift inverters) in place
of bit_load. The deskew bench's table keeps its code-to-code steps, and each code is moved by the
error between the table and the buffers in place, taken linearly in code between 0, 10, 20 and 31.
The spine block run costs about 140 CPU-seconds a corner against 64 with one buffer on bit_load.

| corner | setting and codes the model keeps | lane sampling against its eye centre, even and odd | eye |
| --- | --- | --- | --- |
| typical | I, tap 0, codes 13 to 11 (unchanged) | -0.57, 1.38 ps (unchanged) | 131.78 mV, 0.928 UI |
| slow | I, tap 0, codes 3 to 2 (was Q, tap 1, codes 22 to 20) | 3.40, 6.52 ps (was -18.70, -16.51) | 133.86 mV, 0.909 UI |
| fast | I, tap 0, codes 24 to 22 (unchanged) | 1.95, 3.63 ps (unchanged) | 129.64 mV, 0.931 UI |

These are `signoff sim signoff/slice.toml lane --corner C` runs on the three-part lane, schematic,
with 128 bits and no error. At slow the buffers in place put ck earlier at every code, so at I and tap 0
every tap now centres in codes 2 and 3, and the logic's rule keeps the setting with the fewest
coarse taps. That leaves the slow taps at the bottom of the trainable window.

Two causes stay open:

- The pulse and spine decks drive tx_drv from bench sources, not from tx_clkgen's ci and cf with
  their slower edges and long high time. The lane's sampling instants now sit 3 to 7 ps late at
  slow, in line with the 7.5 ps that the lane's data eye sits later than the model's.
- The deskew rows still read the bench's table. Its steps from code 0 to 20 are 9 % larger at
  slow than on a spine tap, so the window that training sees on the spine may be smaller than the
  deskew rows read.

## Not checked

- ck16 to the aperture in the lane itself, with rx_bit's load and the spine's ck16 edge.
- The second half's deck by hand (only the first was rerun).
- The in-place deskew range. The bench's steps from code 0 to 20 are 9 % larger than in place at
  slow, so the window that training sees on the spine may be smaller than the deskew rows read.
