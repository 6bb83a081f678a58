# rx_sampler: memory of the last decision in the drawn sampler at slow

## What failed

The model bench at slow stopped in its sampler block run. The decision-time run alternates the
input 5 mV either side of the trimmed offset, and on the extracted sampler q never fell after the
first high decision, so neither edge was found. Its offset figures were normal (residual 0.78 mV
at code 28).

We measured the threshold of the second of two decisions, with the first made at +50 mV or at
-50 mV, on the sampler deck at slow (code 28, scratch runs, bisected to 0.08 mV).

| sampler at slow | threshold after a one | threshold after a zero | memory |
| --- | --- | --- | --- |
| schematic | -4.80 mV | -6.45 mV | 1.6 mV |
| extracted, ckb inverter 1.5u / 1u | -14.65 mV | +7.38 mV | 22.0 mV |
| extracted, ckb inverter 3u / 1.5u | -0.43 mV | +2.38 mV | 2.8 mV |
| extracted, ckb inverter 4u / 2u | +0.12 mV | +2.38 mV | 2.3 mV |
| extracted, 1.5u / 1u, reset devices doubled | +2.62 mV | +6.29 mV | 3.7 mV |

A memory of 22 mV is more than twice the offset limit, even though the offset bench, which makes
one decision from the reset state, read the sampler as trimmed to under a millivolt.

## Cause

The inverter that makes ckb drives the two xa and xb reset devices and, in the drawing, 20 fF of
wire, 11 fF of it beside q and qb. At slow its edge was so late that xa and xb were still at
0.36 V and 0.40 V 280 ps after ck fell, where the schematic had settled them to 70 mV within
130 ps. Whichever of oa and ob was low at the last decision recovers late and couples into its
pre-amp node, so the next evaluation starts with that side ahead.

## Fix

The ckb inverter is 3 um (two fingers) over 1.5 um, which adds about 2 um of gate to each ck
pin. The sampler bench at slow then decides the alternating 5 mV input in at most 491.6 ps,
inside the 587 ps that ck is high (sampler block of the model bench at slow, extracted). The
4 um over 2 um inverter left less memory, but its heavier ck pins moved bit_clkbuf's worst duty
at slow to 46.95 % and the step into code 16 to -0.44 ps (deskew at slow, extracted).
