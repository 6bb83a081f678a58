# rx_deser: load edge late in the shift window

In the first cut the shift clock passed two inverters and the divider ran on the tap-8 ckb
through two more. The load edge then reached the word register about 930 ps after the shift
outputs changed at typical, so hold at the load was 215 ps with the bit clock 100 ps early.
The q4 path (divider clock, flop, q4 driver into about 150 fF, load buffer) is about 420 ps
from the falling ck edge, while the shift path was only about 200 ps from the rising edge.

We cut the divider clock to one inverting stage, enlarged the q4 driver and the load buffer,
and delayed the shift clock by four more stages (three with l = 0.25 um) so that both paths
are built from similar gates. The load edge now sits about 625 ps after the shift change at
every corner, and each slack moves by less than 35 ps between slow and fast.

| case | setup0 | hold0 | setup31 | hold31 |
|---|---|---|---|---|
| before, typical | 1003 ps | 215 ps | 773 ps | 445 ps |
| after, typical | 726 ps | 493 ps | 496 ps | 723 ps |
| after, slow | 730 ps | 477 ps | 500 ps | 707 ps |
| after, fast | 723 ps | 508 ps | 493 ps | 739 ps |
