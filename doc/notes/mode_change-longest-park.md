# mode_change: the longest park

The mode_change bench's second change used to step cd from 0 to 3 at I, which parks cf for
1875 ps + 3d. The longest park that any change makes is from I and tap 0 to Q and tap 3
(2187.5 ps + 3d), and bit_clkbuf's coupled nodes drift further the longer the clock stands still
(`doc/notes/mode_change-park-drift.md`). The second change now switches qsel, cd0 and cd1 at the
same instant, 11 ns. The first change, Q to I at tap 0, is kept.

## What the bench saw

| corner | ck_phase_min_ps | pad_park_i_ps | pad_park_q3_ps | first_duty_q3_pct | coupled_settled_mv | coupled_park_q3_mv | q4_order_errors |
| --- | --- | --- | --- | --- | --- | --- | --- |
| typical | 483.0 (495.7) | 1563.7 | 2527.9 (2215.0) | 62.35 | 136.9 | 46.2 | 0 |
| slow | 400.9 (418.9) | 1570.9 | 2679.3 | 67.95 | 95.2 | 38.1 | 0 |
| fast | 518.0 (527.4) | 1568.5 | 2435.7 | 59.66 | 149.9 | 43.9 | 0 |

These are `signoff sim signoff/slice.toml mode_change --corner C` runs on 22ce166, schematic.
The figures in parentheses are the bench before the change: ck_phase_min_ps from the whole
sign-off run on 0ea1407, and the typical park from signoff's typical deck with the second change
set back to cd alone and the old 19 ns end (ngspice by hand, which repeated 495.7 ps). Each new
park at the pad is 2187.5 ps plus three of tx_clocks' settled coarse taps, within 6 ps (2525.0,
2673.7 and 2429.9 ps). The shortest phase still comes right after the longer park at every
corner (phase_min_q3_ps equals ck_phase_min_ps), and the row mode_change_ck_phase misses by 9 to
18 ps more than before.

## Waveforms at slow

A copy of signoff's slow deck with tx_clkgen's select nodes saved (ngspice by hand, schematic,
on the 19 ns deck of 3ab1407, whose figures the 20 ns run repeats):

- qsel, cd0 and cd1 cross mid-supply together at 11.026 ns, 161 ps after a fall of Q. The three
  synchroniser flops take them together on the next fall (12.11 ns) and switch at 12.33 ns.
- cf stays low from 13.549 to 16.236 ns (2686 ps), and the applied select moves to Q and tap 3
  within that park (14.35 to 14.52 ns). The first change parks cf for 1571 ps.
- Tap 8 stays low from 14.866 to 17.414 ns without a crossing, comes back high for 850 ps, then
  low for 400.9 ps.

## Run length

The longer park moves tap 8's restart about 0.3 ns later, so a run ending at 19 ns would see only
one whole cycle after it. The run now ends at 20 ns, about two tap 8 cycles after the restart at slow.
At typical the new deck took 1,988 time points and 7,748 iterations against 1,893 and 7,372 for
the old one (5 % more), both run by hand on signoff's typical deck with `rusage all` added.
