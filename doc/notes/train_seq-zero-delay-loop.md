# train_seq: a zero-delay loop in Icarus

The first whole-training run of the logic in Icarus never advanced simulated time.

## Cause

train_seq's abort reached blocks whose done outputs it also gated in the same always_comb, which
set each done to 0 and then to its value. Icarus evaluates such a block on every change of its
inputs, so the glitch on done fed back into abort and the two blocks woke each other without end.
Synthesis sees no loop, because the final values are consistent.

## Fix

Every handshake output of offset_cal, deskew_cal, mode_port and meas_port is a plain assign of the
block's state, and abort is only taken in flops. No combinational path runs from a done back into
the abort that gates it.
