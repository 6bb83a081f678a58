# rx_sampler trim range on the hand-drawn legs

The first whole sign-off run on the hand-drawn sampler (494fba8) failed model_margin and
trained_code_from_best at typical: training on the model ended in its failure state with the
offset-range reason, so no bit had a code. The model bench's 32 mismatch samples of the sampler
(seeds 101 to 132) spread with a sigma of 16.3 mV at typical, and the worst sat 44.8 mV from the
nominal threshold at code 32. The drawn trim then reached -45.7 to +48.0 mV at typical (sampler
bench, characterise=1, extracted), and the nominal sampler itself trims to code 35, so that
sample lay beyond the last code. At slow and fast the same run trained every bit, because the
trim reached further there.

The trim legs had changed with the drawing: bits 2 to 5 became units of 0.6 um at 0.45 um
length, which cut the range from -45.7/+62.1 mV on the 0.15 um legs of the schematic before.

Fix: every leg is 0.4 um long, with the same widths and the same drawing (the legs' pitch is
unchanged, so only the poly narrows). We tried 0.35 um first: its range was wider, but the legs'
own mismatch grew with their smaller area, and the worst of the 32 samples moved out to 50.1 mV
against a reach of 52.7 mV. At 0.4 um the worst sample is 43.0 mV against 50.4 mV. Sampler bench,
characterise=1, extracted, no mismatch, and the model bench at typical (scratch runs of the
configuration, extracted):

| legs | trim_low_mv, typical | trim_high_mv, typical | lsb_mv, typical | decision_ps, typical | offset sigma, worst of 32 (mV) |
| --- | --- | --- | --- | --- | --- |
| 0.45 um | -45.7 | 48.0 | 1.40 | 195.7 | 16.3, 44.8 |
| 0.35 um | -52.7 | 59.8 | 1.71 | 196.1 | 16.8, 50.1 |
| 0.4 um | -50.4 | 55.1 | 1.48 | 195.9 | 17.3, 43.0 |

With 0.4 um legs the model bench trains all sixteen bits at typical and reads model_margin
0.696 UI. The wiring on xa and xb is 14.06 and 13.45 fF.

The same runs read trained_code_from_best 2 codes at typical with either leg length (bit 6 at
0.35 um, bits 1 and 7 at 0.4 um), against 1 code at slow and fast. Nearly every bit trains one
code below the model's best-margin code at typical, so the offset lies between the logic's flip
centre and the model's margin centre on these cells, not in the trim. That row stands in
signoff/pending.

With three mismatch samples at fast and 0.4 um legs, the mid-scale step reads 1.40 to 1.63 mV
(sampler, characterise=1, extracted), inside the plan's 3 mV at the strongest corner, where the
schematic's 0.15 um legs had read up to 3.04 mV.
