# bit_clkbuf: deskew steps with slow devices at -20 C

## What was seen

The deskew bench (bit_clkbuf from a 0.31 V spine tap behind 31 ohm, both samplers as load, delay
to the sampler aperture over all 32 codes, schematic) read the largest step at 15.1 ps with slow
devices at -20 C, against the specification's 10 ps and 9.5 ps at the slow corner (105 C) on the
same cell and bench.

| corner | range, ps | largest step, ps | smallest step, ps | duty at worst, % | run |
| --- | --- | --- | --- | --- | --- |
| slow | 241.8 | 9.5 | 6.7 | 51.4 | `signoff sim signoff/slice.toml deskew --corner slow` |
| fast | 191.2 | 7.0 | 4.7 | 51.1 | same, fast |
| slow_cold | 279.1 | 15.1 | 7.6 | 51.4 | `signoff sim signoff/crossed.toml deskew --corner slow_cold` |
| fast_hot_low | 189.2 | 7.2 | 5.4 | 51.7 | same, fast_hot_low |
| ff_passives_slow | 214.4 | 8.1 | 4.6 | 50.7 | same, ff_passives_slow |
| ss_passives_fast | 206.9 | 8.6 | 5.6 | 51.9 | same, ss_passives_fast, bench of 19:34 |

Every run used cells/bit_clkbuf.sp of 19:55 UTC (2026-12-20) and benches/deskew.sp of 20:12,
except ss_passives_fast, which ran on the bench of 19:34. On that older bench slow_cold gave a
largest step of 12.4 ps.

## Cause

The steps at slow_cold are about 15 % larger than at slow throughout, like the range (279 against
242 ps), and two places stand out:

| code step | slow, ps | slow_cold, ps |
| --- | --- | --- |
| 0 to 1 | 9.5 | 10.7 |
| 2 to 3 | 8.5 | 10.0 |
| 23 to 24 | 8.9 | 15.1 |

Step 23 to 24 is the carry where segment 3 (stage B, 1.32 times the width of segment 1) switches
in and the seven binary LSBs of stage A switch out. Its growth of 6 ps, against about 1 ps for its
neighbours, shows that stage B's delay per femtofarad rises against stage A's with ss devices at
-20 C. Stage B runs at twice the current with a pair that does not steer fully, and its loads
are NMOS gate capacitors whose signal side swings to about 0.45 V, so with the high thresholds of
ss at -20 C both its swing and its load capacitance may move differently from stage A's. We did
not split the two in the time available.

The small steps near code 0 show the LSB itself has reached 10 ps. The buffer is slowest here of
all corners (aperture at code 0 is 250 ps against 222 at slow).

The duty cycle of ck and ckb, worst over all 32 codes, stays inside the row's 50 ± 3 % at every
crossing, but leaves the plan's ±1.5 % at fast_hot_low (51.7 %, code 24) and ss_passives_fast
(51.9 %, code 24), against 51.1 % at fast and 51.4 % at slow. The replica that biases the coupled
inverters was tuned at the locked corners.

## Proposed mend

Not tried here. The mend that was made later is in `bit_clkbuf-carry-cold.md`: the cause lay in
the coupled inverter, not in stage B, so the first proposal below was not the one taken.

- Make stage B's delay per femtofarad follow stage A's over temperature, by giving stage B the
  same swing and current density as stage A. Resizing segment 3 alone cannot serve both slow and
  slow_cold, because the 23 to 24 step differs by 6 ps between them with the same widths.
- Shrink the LSB by about 10 % so that the low codes stay under 10 ps at slow_cold. At fast
  that costs about 19 ps of range (191 to about 172 ps), which is below the plan's 190 ps at fast
  and far above the specification's 100 ps.

The case can be held by a project row on the deskew bench at the slow corner with `at = {temp =
-20}`. The row is listed in the corners document.
