# mode_change: tap 8 clock after a park

The mode_change bench sends the forwarded clock from tx_clkgen to tap 8 and changes qsel from Q to
I, then cd from 0 to 3. The retimed tx_clkgen parks cf low for about one cycle at each change, and
the pad shows whole phases on either side of the park. The row mode_change_ck_phase still misses
at every corner, because the first cycles at tap 8 after each park are far from 50 %. q4 keeps its
order at every corner.

## What the bench saw

| corner | ck_phase_min_ps | pad_park_qsel_ps | pad_park_cd_ps | first_duty_cd_pct | coupled_settled_mv | coupled_park_cd_mv | q4_order_errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 492.4 | 1566 | 2214 | 61.4 | 136.5 | 56.4 | 0 |
| slow | 417.0 | 1573 | 2376 | 66.3 | 95.0 | 45.3 | 0 |
| fast | 529.3 | 1570 | 2121 | 58.8 | 149.9 | 55.1 | 0 |

These are `signoff sim signoff/slice.toml mode_change --corner C` runs, schematic, on the retimed
tx_clkgen. The shortest phase comes in the second phase after the longer park (cd 0 to 3) at
every corner. At typical, ck8 came back high for 785 ps, then low for 492 ps and high for 716 ps,
while the pad's phases on either side of the park stayed between 613 and 630 ps. Before the first
change, ck8 was low for 607 ps and high for 642 ps.

## Cause

bit_clkbuf's CMOS conversion couples cm onto xm through 150 fF and biases xm from the replica's
trip point vm through 10 kohm. While the clock runs, xm swings about 138 mV either side of vm at
typical. During a park, xm decays towards vm with a time constant of about 1.8 ns, from 137 mV to
56 mV over the cd park at typical. The coupling cap keeps that charge, so when the clock restarts,
xm swings from -205 to +86 mV around vm, centred 60 mV off the trip point. One edge then crosses
early and the next one late, and the error decays with the same time constant over several cycles
(a centre of -31 mV one cycle later).

At slow, the buffer's own duty at code 16 leaves ck8 low for 584 to 593 ps and high for 655 to
674 ps between 7 and 9.5 ns, before the first park reaches it, so the 560 ps limit leaves about
30 ps there even without drift. ck8 is also still settling from the start when the first change
is made (a 570 ps low phase at 6.4 ns).

## What the buffer needs

bit_clkbuf was not changed here. From the two parks at typical, a low phase loses about 1.5 ps for
each millivolt that xm drifts, so holding 560 ps needs the drift below about 30 mV over a park
that is 1.6 ns longer than a normal phase. That takes either a coupling time constant of about
6 ns or more, which lengthens the start-up and the training wait after each change by the same
factor, or a conversion whose bias does not drift while the clock stands still (for example a
DC-coupled conversion, or bias resistors that are switched off while the clock is parked). A
shorter park at the TX helps in proportion, but the retiming needs about one cycle.

The waveform facts above come from ngspice by hand on the decks that signoff assembled for the
typical and slow runs, with the saved vectors written out and nothing else changed.
