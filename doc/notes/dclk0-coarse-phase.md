# D_clk(0): the target gives way to the coarse phase

D_clk(0) runs from a data edge at the RX pad, with the clock lane arriving alongside it at I and
tap 0, to the sampler's aperture at deskew code 0. The first plan held it to 200 ± 10 ps at
typical, at most 270 ps at slow and at least 150 ps at fast, so that a fine deskew of ten
picosecond steps could centre every bit at every corner with the clock at one fixed phase. After
three recorded attempts on the clock path (`bit_clkbuf-clock-phase.md`) it stood at 232 to 243 ps
at typical, 312 to 321 ps at slow and 174 to 186 ps at fast (taps 1 to 16, model block runs in the
lane bench, whole CI on 4ffd312, schematic). A delay line only adds, so at slow every tap's
centring code fell below code 0, and no fine deskew could also cover the 147 ps spread over
corners.

## What replaced it

The forwarded clock now has a coarse phase at the TX. cf passes the I/Q mux (UI/2 apart) and a
delay of 0 to 3 taps, and the model keeps the setting with the most taps centred in codes 2 to 29,
then the fewest taps (`model-coarse-phase.md`). What must hold is that every tap's centring code
lies in 2..29 at the chosen setting, and the row taps_outside_codes_2_29 holds that at every
corner. D_clk(0) itself needs no target any more, so the pending item dclk0 was dropped.

## Figures now

D_clk(0) stays printed by the lane bench (tap_<i>_dclk0_ps, model block runs) and the spine
bench (dclk_tap1/8/16_ps, to ck).

| corner | D_clk(0), taps 1, 8, 16 (ps) | chosen qsel, cd | tap codes | run |
| --- | --- | --- | --- | --- |
| typical | 225, 230, 236 | I, 0 | 13 to 11 | `signoff sim signoff/slice.toml lane --corner typical` |
| slow | 304, 308, 314 | Q, 1 | 22 to 20 | same, slow |
| fast | 172, 177, 183 | I, 0 | 24 to 22 | same, fast |

All three come from the whole sign-off run on commit 54c1bd6 (schematic); the typical and slow
figures equal those of the earlier runs by hand. D_clk(0) fell by
2 to 8 ps against 4ffd312, mostly from the clk_rx and spine_drv mend for the hot crossing
(`spine_drv-steering-hot.md`), which gives bit_clkbuf more swing at its inputs.
