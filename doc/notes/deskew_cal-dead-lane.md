# deskew_cal: a dead lane trained on crosstalk

With the noise limit in place (doc/notes/deskew_cal-noise-flips.md), the dead_lane case of the
logic bench still ended in FAIL with reason ALIGN.

## Cause

Bit 4's driver never leaves 0 V, but its line carries the far-end crosstalk of bits 3 and 5,
which send 1010 during DESKEW. In the model of the typical corner that crosstalk is a few mV
against 3 mV rms of noise. At search setting qsel' = I with tap 3 (mission Q and tap 3) its even
sampler's chance of a one falls from 0.92 at code 0 to about 0.1 by code 11, with the trim at its
nominal code. The sweep sees a clean edge. Both samplers
flipped (codes 8 and 6), bit 4 counted as held, and that setting held 16 bits against 15 at I
and tap 0, so it was kept. Alignment then found no 0x00FF on bit 4, and train_seq failed the
whole slice for it.

## Fix

A trained bit that does not lock in ALIGN, or that counts PRBS7 errors in VERIFY, now fails
alone (LINK_FAIL), as a bit outside the deskew's reach does. The slice ends in FAIL with reason
ALIGN or VERIFY only when no bit is left. In the case bit 4 ends in LINK_FAIL, the other fifteen
train within one code of the model's flips and carry their mission words.

The kept setting is still moved by the dead bit: the other fifteen run three coarse taps from
where they would be without it. The rule has no test of a flip's amplitude, which stays as
logic-dead-lane-setting in signoff/pending.
