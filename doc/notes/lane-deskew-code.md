# Lane: deskew code at typical

Until the logic trains the codes, the lane runs at one deskew code for all sixteen buffers and at
mid-scale trim (32) for both samplers. We chose the code from one lane run and the deskew table
rather than from 32 lane runs, because one lane run costs about half an hour.

The lane at code 8 (typical, schematic, first lane run) put the rising edge of ck at the far tap
99 ps after the centre of the eye at the sampler input, and the falling edge 96 ps after it. The
deskew bench at typical gives 226.5 ps at code 0 and 288.9 ps at code 8, and the sampler's
aperture sits 16 ps after ck. Moving to code c shifts the sample by delay(c) - delay(8), so the
sample lands about 99 + 16 - 62 = 53 ps after the eye centre at code 0 and later at every higher
code. Code 0 is therefore the best the buffer allows, and the lane runs there.

The eye at typical is about 0.9 UI wide, so 53 ps leaves about 230 ps on the near side. The late
sample comes from the long fixed delay of bit_clkbuf, listed under `dclk0` in `signoff/pending`.
