# Spine tap load: bit_clkbuf_front

The spine sees a bit_clkbuf only through its input pair and, weakly, through the local bias that
hangs on vbn. Decks that need the spine but read ck at one or two taps can therefore stand the
other taps on bit_clkbuf_front (cells/top), which holds the buffer's local bias and input stage
and loads that stage as the buffer does.

## Current cell: five transistors

The lane's run time (doc/notes/lane-run-time.md, third cut) showed that the fourteen front cells
took 16 % of the lane deck's transient time. The cell now keeps the local bias and the input
stage (five transistors) and loads each stage output with one cap_cmim of 21.5 fF at typical.
That is the load the first cell carried there, read by an ngspice ac run by hand at typical
(schematic): the four off stage A loads plus stage B with its tail, resistors and 40 fF loads,
driven differentially at 0.8 to 1.6 GHz, take 22.6 fF at 0.2 V, 21.8 at 0.3 V and 20.9 at 0.4 V
on each output, the range that the stage's outputs cover.

The spine bench (whole buffers at all sixteen taps) against spine_front (the light cell at the
fourteen taps other than 8 and 16), `signoff sim signoff/slice.toml spine|spine_front --corner C
-j 1` on the same cells, schematic, both with the clock lanes leaving idle at 2 ns:

| figure | typical, spine | typical, front | slow, spine | slow, front | fast, spine | fast, front |
| --- | --- | --- | --- | --- | --- | --- |
| tap_1_ps | 60.050 | 60.058 | 64.857 | 64.832 | 54.515 | 54.562 |
| tap_16_ps | 71.191 | 71.204 | 74.656 | 74.635 | 66.381 | 66.429 |
| dclk_tap8_ps | 214.064 | 214.085 | 273.697 | 273.708 | 173.787 | 173.824 |
| dclk_tap16_ps | 221.321 | 221.341 | 280.734 | 280.746 | 181.307 | 181.341 |
| duty_ck_pct | 50.7624 | 50.7623 | 51.1756 | 51.1760 | 50.7208 | 50.7206 |
| duty_ckb_pct | 50.5575 | 50.5577 | 50.8255 | 50.8257 | 50.4983 | 50.4980 |

The far-tap arrival agrees within 0.05 ps and the duty within 0.0004 %, inside the 1 ps and
0.3 % that the cheaper load must hold. The load capacitor does not follow process as the MOS
loads would (cap_cmim moves about 10 % with its corner, the off loads less), and the table shows
that this moves no figure by more than 0.05 ps. The cell must change when the input stage or
the output load changes by more than that.

spine_front used to carry a 1 Tohm shunt on every node. With the clock lanes starting idle it
made every stepping method fail at fast, and without it dynamic gmin stepping converges, so it
was dropped as in the spine bench.

## First cell: sixteen transistors

Until the third cut of the lane the cell loaded its stage as the buffer does: the stage A deskew
loads at code 0 (off NMOS gate capacitors) and a copy of stage B with its tail and resistors.
Stage B's outputs carry 40 fF each in place of the coupling caps, the inverters and the off
segment loads. The cell had 16 transistors against 58 in bit_clkbuf. The record of that cell
follows.

That cell copied bit_clkbuf's inner structure, so it had to change whenever the buffer's first
stage, stage A's loads or stage B changed.

### AC check, first cell

An AC run by hand at typical (schematic, each cell biased by its own bias block, ±0.5 V
differential drive at 0.165 V common mode) compares the differential input capacitance:

| frequency | bit_clkbuf | bit_clkbuf_front |
| --- | --- | --- |
| 0.8 GHz | 6.946 fF | 6.944 fF |
| 2.4 GHz | 6.690 fF | 6.670 fF |
| 4.0 GHz | 6.360 fF | 6.357 fF |

The input stage's gain to ap and am agrees within 1 % up to 4 GHz. The 40 fF on stage B's
outputs is not a close model of what really hangs there (stage B's gain comes out 23 % high at
0.8 GHz), but 25 to 60 fF moves the input capacitance by less than 0.4 %.

### Equivalence on the whole clock path, first cell

The spine_front bench is the spine bench with whole buffers and whole bits kept at taps 8 and
16 and bit_clkbuf_front at the other fourteen taps. Each comparison below runs both decks on
the same cell netlists: the spine bench through the sign-off tool, and spine_front built from
that run's deck and cells.

All runs use bit_clkbuf with two CML stages (cells/bit_clkbuf.sp as of 19:55 UTC, whose netlist
equals that of 19:11), schematic. The spine runs are `signoff sim signoff/slice.toml spine
--corner CORNER`.

| figure | typical, spine | typical, spine_front | slow, spine | slow, spine_front |
| --- | --- | --- | --- | --- |
| tap_16_ps | 71.20 | 71.20 | 75.14 | 75.14 |
| dclk_tap8_ps | 217.99 | 217.98 | 280.05 | 279.94 |
| dclk_tap16_ps | 225.30 | 225.29 | 287.18 | 287.07 |
| duty_ck_pct | 50.979 | 50.981 | 51.329 | 51.339 |
| duty_ckb_pct | 50.352 | 50.349 | 50.755 | 50.745 |
| duty_pct | 50.979 | 50.981 | 51.329 | 51.339 |
| CPU seconds | 590 | 367 | 508 | 255 |

At fast neither deck found an operating point on these cells. Both converge with tx_clkgen as
it was before its reset synchroniser, all other cells unchanged, so the fast pair was run that
way, by hand on the assembled decks:

| figure | fast, spine | fast, spine_front |
| --- | --- | --- |
| tap_16_ps | 66.39 | 66.38 |
| dclk_tap8_ps | 172.50 | 172.49 |
| dclk_tap16_ps | 179.88 | 179.88 |
| duty_ck_pct | 50.113 | 50.112 |
| duty_ckb_pct | 51.106 | 51.105 |
| duty_pct | 51.106 | 51.105 |
| CPU seconds | 685 | 486 |

Every tap arrival (tap_1_ps to tap_16_ps) agrees within 0.02 ps at the three corners. The
far-tap arrival agrees within 0.11 ps and the duty within 0.011 %, inside the 1 ps and 0.3 %
that the cheaper load must hold.

An earlier pair of runs, on the bit_clkbuf that still had a separate stage A (and the front cell
that matched it, with a copy of stage A as its load), agreed within 0.01 ps in every tap arrival
and in dclk_tap16_ps, and within 0.001 % in duty, at typical. The spine run took 680 CPU-seconds
and the spine_front run 410.
