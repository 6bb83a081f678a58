# bit_clkbuf: clock phase too late (D_clk at code 0)

D_clk(0) runs from a data edge at the RX pad, with the clock lane arriving alongside it, to the
sampler's aperture at deskew code 0. It must be 200 ± 10 ps at typical, at most 270 ps at slow
and at least 150 ps at fast, so that every bit's centring code lands in codes 2 to 29. The first
lane gave about 360 ps at typical, 480 at slow and 280 at fast.

## Where the delay went

We measured the path piece by piece before changing it, at code 0, schematic:

| piece | typical | slow | fast |
| --- | --- | --- | --- |
| clk_rx, pad crossing to op/on | 51 | 54 | 48 |
| spine_drv, op/on to sp/sn | 11 | 14 | 8 |
| spine, sp/sn to tap 16 | 12 | 11 | 13 |
| bit_clkbuf at tap 16, to ck | 247 | 356 | 186 |
| ck to aperture (deskew bench) | 16 | | |

The first four rows come from a reduced deck (pad source of ±0.2 V behind 50 Ω with 60 ps
edges, clk_rx, spine_drv, spine, fifteen taps loaded by bit_clkbuf_front and a whole
bit_clkbuf at tap 16 with 40 fF on each output). The spine bench, with the TX clock lane and the
package in front, read 325, 332 and 340 ps to ck at taps 1, 8 and 16 at typical, so the real
pad edge adds about 19 ps to clk_rx.

Inside bit_clkbuf (deskew bench stimulus, typical, code 0) the input stage took 18 ps, deskew
stage A 23 ps, stage B 28 ps and the CMOS conversion 158 ps. Of the conversion, 79 ps went to
the AC-coupled inverter and 80 ps to the output inverter. In this kit a fan-out-of-four inverter
takes about 57 ps at typical (inverter chain with fingered devices), so every CMOS stage is
expensive, and a coupled inverter that sees only 0.33 V of swing around its trip point is
slower still. The CML edges are slow too (about 6.5 mV/ps at stage B's crossing), so whatever
converts them waits for the signal to build up.

## What we tried

- A PMOS-input amplifier with an NMOS mirror load in place of the coupled inverters, one per
  polarity, followed by one or two inverters. The best (800 µA a side, one 4u/8u inverter)
  gave 210 ps at code 0 against 228 ps, for 0.7 mA more, with ck duty 46.1 % at code 31. The
  amplifier does not help much because it waits for the slow stage B edge like the inverter
  does, and the mirror makes the two edges unequal. Not adopted.
- A fourth CML stage at 400 µA with no deskew load in front of the mirror converter, to sharpen
  its input edge: 241 ps. Not adopted.
- More swing into the coupled inverters, one CML stage fewer and one inverter fewer (adopted,
  below).

## What changed

- Stage B runs at 800 µA on the same 1 kohm loads (new subcircuit bit_clkbuf_last). Its pair
  does not steer fully on stage A's swing, so cp and cm swing about 0.45 V instead of 0.33 V.
- Each coupled inverter (6u/12u) drives its clock output directly, cm to ck and cp to ckb, with
  the weak cross-coupled pair on ck and ckb. The coupling caps grew to 10u by 10u.
- Stage A's loads moved onto the input stage's outputs and the old stage A amplifier was
  removed, so two CML stages follow the spine instead of three. The input stage and its local
  bias are unchanged. Switching the loads in moves the input capacitance that the spine sees
  from 14 to 13 fF a line at 0.8 GHz (code 0 to code 31, AC analysis at typical).
- The replica PMOS went from 5.2 to 4.9 um, which centres ck and ckb between codes 2 and 29.
- The deskew loads were resized for the new edges (stage A as before within 2 %, segment 2 by
  7 %, segment 3 by 19 %), because the single output inverter adds less delay at the top codes
  than the old two-inverter converter did.
- spine_drv switches went from 300 to 180 µm, since they are the whole load of clk_rx, and the
  tail from 500 to 680 µm to keep 0.3 V at the far tap at slow (316 mV, reduced deck).

The buffer draws about 2.4 mA with its two samplers at typical, against 2.75 mA before.

## Result

The same pieces with the new cells (reduced deck as above, deskew bench for the last row):

| piece | typical | slow | fast |
| --- | --- | --- | --- |
| clk_rx | 39.6 | 41.7 | 37.3 |
| spine_drv | 6.8 | 9.4 | 4.4 |
| spine to tap 16 | 11.7 | 10.6 | 12.9 |
| bit_clkbuf at tap 16, to ck | 147.5 | 202.2 | 113.1 |
| ck to aperture, code 0 | 23.7 | 31.5 | 9.1 |

A copy of the spine bench with the new cells (TX clock lane, package, clock_path at code 0,
whole bits at taps 1, 8 and 16) reads the following to ck, and D_clk(0) adds the deskew
bench's offset from ck to the aperture at code 0:

| corner | to ck, taps 1 / 8 / 16 (ps) | D_clk(0), taps 1 / 8 / 16 (ps) | target (ps) | first lane (ps) |
| --- | --- | --- | --- | --- |
| typical | 212.5 / 218.7 / 226.0 | 236 / 242 / 250 | 190 to 210 | about 360 |
| slow | 276.4 / 282.6 / 289.8 | 308 / 314 / 321 | at most 270 | about 480 |
| fast | 170.7 / 177.0 / 184.6 | 180 / 186 / 194 | at least 150 | about 280 |

At the aperture the deskew bench reads 164.4 to 382.9 ps at typical (range 218.6 ps, steps 6.4
to 8.0 ps), 221.9 to 463.7 ps at slow (241.8 ps, 6.7 to 9.5 ps) and 116.9 to 308.1 ps at fast
(191.2 ps, 4.7 to 7.0 ps), from the buffer input to the aperture. The duty of ck and ckb stays
within 50.4 to 51.4 % over codes 2 to 29 at every corner (worst at code 24, slow). The duty
bench with mismatch (three samples at typical, whole clock path) reads 50.6 to 51.8 % at codes 2
and 29.

The offset from ck to the aperture grew from 16 to 24 ps at typical, because ck now rises from
one inverter on a coupled input and its edge is slower. The crossing at ck moved about 110 ps
earlier, so the aperture still gained about 100 ps.

D_clk(0) is still 26 to 40 ps above 210 ps at typical and 38 to 51 ps above 270 ps at slow, so
it stays in signoff/pending. Fast meets its floor. What is left is mostly the coupled inverter
that drives ck (about 80 ps at typical from cp's crossing), clk_rx on the real pad edge (52 ps)
and the sampler's 24 ps from ck to its aperture.
