# Model margin: which circuit slips move it

The circuit fault for the model's rows had to be a slip that a designer could make and that the
model bench turns into a missed model_margin. The first four tries did not, because the margin
does not follow the eye's height. Each try below is one `signoff sim` run of the model bench at
typical on a patched copy of the tree at 69b2210 (model, on schematic block runs), against 0.749
UI unpatched.

| slip | margin (UI) | largest code from best | what the model bench did |
| --- | --- | --- | --- |
| tx_drv flying cap at l = 18.26 µm (5 pF) | 0.666 | 2 | trained all sixteen bits |
| io_pad metal at 950 fF | 0.694 | 2 | trained all sixteen bits |
| rx_sampler input pair at w = 2 µm, then 1 µm | 0.727, 0.732 | 1, 1 | trained all sixteen bits, offset sigma 20.4 and 33.0 mV |
| tx_drv match resistor at l = 0.65 µm (4.4 ohm) | 0.768 | 1 | trained all sixteen bits |
| tx_drv match resistor at w = 4 µm (440 ohm) | | | stopped: the 1 and 0 levels at the sampler input are less than 50 mV apart |
| tx_drv's 1 switch on the 0 switch's gate | | | stopped, as above |
| tx_clkgen's cf Q splitter fed from I | 0 | | every bit failed alignment, training ended in FAIL |

## Cause

With 3 mV rms of noise, an eye of about 130 mV still opens over 0.8 UI at 1e-12, so slips that
take away height, add droop or add sampler mismatch cost little timing margin. The smaller input
pair raised the offset spread, but it also lowered the pair's gain against the trim legs, so the
trim range grew with it and training still trimmed every sampler. Slips that close the eye
further stop the pulse run's checks before any margin is read.

The droop and pad-capacitance slips did move the best-margin code two codes away from the trained
one, as finding R2 predicts for a droop that moves the tallest point. Those are caught by the row
trained_code_from_best, not by model_margin.

## Fix

The fault is the Q splitter slip (tests/faults/tx_clkgen-q-splitter-from-i.patch). With cf's Q
taken from I, the flips found at qsel' are data edges at the mission phase, so training puts every
sampler on an edge. It is the error that the matched I/Q mux of finding R2 guards against, and the
model sees it through its own tx_clkgen block run.
