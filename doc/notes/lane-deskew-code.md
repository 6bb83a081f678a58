# Lane: deskew code at typical

The lane deck takes two deskew codes, code16 for the victim's buffer and code8 for the buffer that
clocks rx_clkdiv, and the two trim codes, as plain .param lines that the lane command sets from the
model. The deck's own values are code 0 and mid-scale trim (32). Before the codes came from the
model, the lane ran at one deskew code for all sixteen buffers and at mid-scale trim. We chose that
code from one lane run and the deskew table rather than from 32 lane runs, because one lane run
cost about half an hour.

The lane at code 8 (typical, schematic, first lane run) put the rising edge of ck at the far tap
99 ps after the centre of the eye at the sampler input, and the falling edge 96 ps after it. The
deskew bench at typical gives 226.5 ps at code 0 and 288.9 ps at code 8, and the sampler's
aperture sits 16 ps after ck. Moving to code c shifts the sample by delay(c) - delay(8), so the
sample lands about 99 + 16 - 62 = 53 ps after the eye centre at code 0 and later at every higher
code. Code 0 is therefore the best the buffer allows, and the lane runs there.

The eye at typical is about 0.9 UI wide, so 53 ps leaves about 230 ps on the near side. The late
sample comes from the long fixed delay of bit_clkbuf, listed under `dclk0` in `signoff/pending`.

## Sample point with the current bit_clkbuf

The lane at code 0 (schematic, second cut of the lane, with bit_clkbuf as it stood for those runs)
puts the rising edge of ck at the far tap before the eye centre at every corner, so the
centring codes now lie above 0:

| corner | D_clk to ck at tap 16 | rising ck against the eye centre | falling ck |
|---|---|---|---|
| typical | 240 ps | -84 ps | -71 ps |
| slow | 307 ps | -22 ps | -5 ps |
| fast | 195 ps | -125 ps | -113 ps |

D_clk here runs from the clock pad crossing to ck crossing mid-rail, without the sampler's
aperture delay.
