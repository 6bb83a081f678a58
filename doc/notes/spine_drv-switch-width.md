# spine_drv: switches too wide for clk_rx

The spine_drv switch pair is the only load on clk_rx's 125 Ω outputs. At 300 µm a side it took
51 ps from the pad crossing to clk_rx's output crossing at typical (54 slow, 48 fast), the
second largest piece of D_clk(0) after bit_clkbuf (see the note on the clock phase). The figures
come from a reduced deck: pad source behind 50 Ω, clk_rx, spine_drv, spine with fifteen taps on
bit_clkbuf_front and a whole bit_clkbuf at tap 16, schematic.

We narrowed the switches to 180 µm and widened the tail from 500 to 680 µm, so that the narrower
pair, which now needs more source-gate voltage, still gets its current at slow.

| corner | clk_rx (ps) | spine_drv (ps) | far-tap swing (mV) |
| --- | --- | --- | --- |
| typical, before | 51.4 | 11.1 | 333 |
| typical, after | 39.6 | 6.8 | 352 |
| slow, before | 54.3 | 14.1 | 315 |
| slow, after | 41.7 | 9.4 | 316 |
| fast, before | 48.3 | 8.2 | 341 |
| fast, after | 37.3 | 4.4 | 365 |

A first try kept the 500 µm tail with 150 µm switches. It cut clk_rx to 35 ps at typical but the
far tap swung only 279 mV. With 180 µm and a 600 µm tail the far tap gave 299 mV at slow, just
under the 0.3 V that the bit buffers need, hence the 680 µm tail. spine_drv now draws 11.5 mA at
typical (13.8 mW, clk_rx bench, schematic), against about 9 mA before.
