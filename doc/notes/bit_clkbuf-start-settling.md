# bit_clkbuf: slow settling of the drawn buffer after the clock starts

## What failed

The model bench at slow stopped in its spine block run. Tap 13's whole buffer at code 31 gave
ck delays over its last four cycles before 19 ns that differed by 6.1 ps, against the model's
5 ps test of a settled run.

We ran the model's spine deck at slow to 32 ns (extracted bit_clkbuf, scratch run) and averaged
each node of tap 13's buffer over each clock period.

| time (ns) | ck delay at code 31 (ps) | xp mean (mV) | xm mean (mV) | vm (mV) |
| --- | --- | --- | --- | --- |
| 5 | 601.0 | 570.6 | 580.1 | 574.9 |
| 10 | 588.1 | 572.6 | 577.4 | 574.9 |
| 15 | 576.8 | 573.5 | 576.3 | 574.9 |
| 20 | 570.3 | 574.0 | 575.8 | 574.9 |
| 30 | 565.0 | 574.4 | 575.4 | 574.9 |

## Cause

The coupled nodes xp and xm start about 38 mV either side of vm when the clock starts. Most of
that is gone within 2.5 ns, but the last 5 mV decays with a time constant of about 7 ns, longer
than the 10 kohm bias resistors and 13 by 13 um coupling capacitors give alone. At code 31 the
CML edge into the inverters is slow at this corner, so each millivolt at xm moves ck by about
7 ps.

## Fix

The model reads its spine run from 17.5 ns instead of 11.5 ns, where the four cycles at code 31
agree within about 3 ps, and the run stops at 25 ns. The buffer itself is unchanged. A faster
bias (smaller resistors) would shorten the tail, but it would also let the coupled nodes drift
further while the clock is parked, which already misses the mode_change phase, so the tail stays
listed in signoff/pending.
