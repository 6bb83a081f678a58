# bit_load on the hand-drawn samplers

bit_load stands for the clock pins of a bit (two samplers and rx_deser's first shift-clock
gates) at the spine taps that carry no whole bit. It was fitted to the first drawing of the
sampler, whose clock wiring drew about 47 fF of charge a phase, and took 31 fF.

With the hand-drawn samplers in place, the spine bench at slow read clock_spread 30.0 ps
against at most 25 (spine, slow, extracted). The spread is taken over all sixteen taps, and
every tap with bit_load read ck about 17 ps later than its neighbours with whole bits: taps 1,
8 and 16 alone spread 13.3 ps. The new sampler's clock pin is lighter (ck_cap_ff 29 fF at
typical on the sampler bench), so 31 fF now overstated the load.

We refitted the capacitor in the spine bench at typical, comparing taps 2, 7 and 9 with the
whole-bit taps 1 and 8 on either side:

| bit_load, a phase | cap_cmim | taps with bit_load against the whole-bit taps |
| --- | --- | --- |
| 14.4 fF | 3.05 um | 5.2 ps early |
| 17.4 fF | 3.35 um | 2.9 ps early |
| 20.6 fF | 3.65 um | 0.3 ps early |

bit_load now takes 3.7 um (about 21 fF) a phase. The same runs read clock_spread 17.5, 15.2 and
13.2 ps at typical.

With 3.7 um the spine bench reads clock_spread 16.4 ps at slow and 14.9 ps at fast, and the far
tap's duty 49.46 and 49.81 % (spine, extracted).
