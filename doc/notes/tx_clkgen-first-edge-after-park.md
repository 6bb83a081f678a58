# tx_clkgen: the first cf edge after a park

tx_clocks used to read each (qsel, cd) setting on cf's first rise after the park that the change
makes. At slow that rise comes about 7 ps late at I with a coarse tap, so the bench printed
165.6, 332.8 and 482.4 ps for taps 1 to 3 at I and an I-to-Q step of about 304 ps at taps 1 to 3.
The bench now reads each setting one cycle later, on cf's second rise after the park, and prints
the first rise's lateness as park_first_edge_late_ps (the setting farthest from zero, with its
sign).

## What the bench saw

cf's rise against ci's at slow, on the first three rises after each park:

| setting (qsel, cd) | first rise, ps | second rise, ps | third rise, ps |
| --- | --- | --- | --- |
| I, 1 | 165.61 | 158.58 | 158.23 |
| I, 2 | 332.78 | 325.59 | 325.10 |
| I, 3 | 482.44 | 475.26 | 475.13 |
| Q, 0 | 299.44 | 298.61 | 298.51 |
| Q, 1 | 469.46 | 467.96 | 467.62 |
| Q, 2 | 636.54 | 634.87 | 634.79 |
| Q, 3 | 786.08 | 784.18 | 784.15 |

The second rise lies within 0.5 ps of the third, so we take it as settled. The table comes from a
copy of the settings run that signoff wrote for tx_clocks at slow, with a loop over the first
three rises added. Its second rises are the figures that the bench prints.

| corner | coarse_step_ps | iq_step_tap0_ps to iq_step_tap3_ps | park_first_edge_late_ps | cf_duty_worst_pct |
| --- | --- | --- | --- | --- |
| typical | 112.49 | 310.46, 310.61, 310.24, 310.30 | 0.51 | 50.48 |
| slow | 162.07 | 309.55, 309.38, 309.28, 308.92 | 7.19 | 50.62 |
| fast | 80.80 | 311.40, 311.09, 311.06, 311.09 | -0.56 | 50.28 |

These are `signoff sim signoff/slice.toml tx_clocks --corner C` runs on 22ce166, schematic. The
worst duty falls at Q and tap 0 at every corner and lies 0.12 to 0.28 points further from 50 %
than the first read gave (50.29, 50.34 and 50.16 % in the whole sign-off run on 0ea1407). Every
tx_clocks row is met.

## Cause

A change ends its park on a fall of Q, when ion (or qon) turns the selected mux half on. At slow,
ion crosses mid-supply 221 ps after Q falls and I rises 301 ps after it, so the I half is on in
time. en, which releases the parking clamps on cfm and cfbm, follows ion through a 0.5u pull-down
on enb and an inverter and rises 168 ps after ion. Both clamps therefore still pull against
the first I edge (enb is at 0.84 V when the I edge crosses mid-supply), and the mux stage from
itrue to cfm took 44.9 ps on that edge against 38.1 ps on the next two. At Q the first edge comes
312 ps later, when the clamps have nearly let go, and is late by 1 to 2 ps. At typical and fast
the first rise lies within 0.6 ps of the settled one, and those corners were not probed.

These probe figures come from a scratch copy of the same settings run, cut at 14 ns, with the
mux, clamp and enable nodes saved (ngspice by hand with signoff's start-up file, slow, schematic).

## What it costs

The first cf high phase after a park at I is about 7 ps shorter at slow. The change run already
includes it in cf_change_phase_min_ps (612.7 ps at slow against 560). tx_clkgen was not changed.
A clamp released with the mux gates, rather than through en, would remove the lateness.
