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

Fix: every leg is 0.35 um long, with the same widths and the same drawing (the legs' pitch is
unchanged, so only the poly narrows). Sampler bench, characterise=1, extracted, no mismatch:

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| trim_low_mv, 0.45 um legs | -45.7 | -45.7 | -50.4 |
| trim_high_mv, 0.45 um legs | 48.0 | 48.0 | 52.7 |
| trim_low_mv, 0.35 um legs | -52.7 | -52.7 | -57.4 |
| trim_high_mv, 0.35 um legs | 59.8 | 62.1 | 66.8 |
| lsb_mv, 0.35 um legs | 1.71 | 1.63 | 1.79 |
| decision_ps, 0.35 um legs | 196.1 | 284.6 | 140.7 |

The wiring on xa and xb moved from 14.05 and 13.44 fF to 14.09 and 13.5 fF.
