# rx_sampler: latch offset seen at the input

## What failed

The first mismatch run of the double-tail sampler at typical gave trim codes from 13 to 63, with one
sample about 55 mV off and already at the end of the trim. That sample would not have trimmed at
slow, where the range is about 20 % smaller.

## Cause

We shifted each gate by 10 mV in turn and read the threshold. The pair moved it by 10 mV, the xa-
gated hold devices by 6 mV and the latch cross NMOS pair by about 18 mV. The latch tail is on from
the ck edge, so the cross pair carries far more current than the hold devices pass as signal, while
the pre-amp gives only about 1.7 at the moment the latch trips. The cross pair alone came to an
estimated 11 mV sigma at the input.

## Fix

The cross NMOS pair went from 0.13 um to 0.2 um long, the latch tail from 6 um to 8 um and the pre-
amp tail from 3 um to 3.5 um. The cross pair now moves the threshold by 1.2 times its own shift, and
the decision time at typical stayed at 150 ps. In the next mismatch run at typical the codes spanned
23 to 55. The worst sample was the same one, now 40 mV off before trim. Swapping the two halves of
each device pair in that sample showed its offset shared between the input pair (13 mV), the cross
pair (16 mV) and the hold devices (9 mV), all with the same sign.

Note that the kit draws a 2 nm length error for every device whatever its width, so devices at 0.13
um keep more offset than their area suggests.

A stronger xa reset and a latch tail delayed behind the pre-amp both made the offset worse, and we
dropped them.
