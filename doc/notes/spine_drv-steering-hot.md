# spine_drv: steering with fast devices at 1.14 V and 105 C

## What was seen

With ff devices and bcs passives at 1.14 V and 105 C, the far tap of the spine swung 260.4 mV
against the 300 mV that the bit buffers need (row spine_swing_hot_low, clk_rx bench, schematic).
The tail was not short of current. spine_drv drew 12.3 mA, and the far tap's two levels (78 and
338 mV) show that about a fifth of it stayed on the off switch.

We read the operating point of both blocks from the same deck with clk_rx's and spine_drv's
internal nodes added, and from a DC sweep of clk_rx and spine_drv alone into two 37 ohm rppd
ends, with the pads driven from a controlled source. That sweep is an exploration deck, not a
project bench. It gives clk_rx's output levels within 3 mV of the transient's.

| node at fast, 1.14 V, 105 C | level |
| --- | --- |
| clk_rx tail | 0.49 V |
| clk_rx outputs, low and high | 0.10 V and 0.37 V |
| spine_drv tail | 0.84 V |
| switch currents, on and off | 10.0 mA and 2.2 mA |

## Cause

The fault sits in clk_rx more than in the switch pair. The pads sit at 0 V ±0.1 V, so clk_rx's
tail is only a source-gate voltage above ground, and with fast devices at 105 C that is 0.49 V.
The on side's drain rises to 0.37 V, so the on device has 0.12 V across it and works in triode.
Its current then falls as its output rises, and clk_rx acts as a linear stage with a
differential gain of about 1.5, far from limiting. Its outputs swing 0.27 V instead of the
0.46 V that the tail gives through the bcs loads, and the low output stays at 0.1 V.

The 180 um switches carry about 55 uA/um on the on side. With only 0.27 V between their gates,
the off switch keeps 0.47 V of source-gate voltage and passes 2.2 mA.

## Attempts

Every run below is the clk_rx deck as signoff writes it at fast, 1.14 V and 105 C, with the
cells changed in a copy under build/spinedrv/explore (schematic, bit_clkbuf of 10:13 UTC).

| change | far swing, mV | pad to spine, ps | note |
| --- | --- | --- | --- |
| none | 260.4 | 41.3 | |
| switches 240 um | 289.9 | 49.1 | slower by the switch gate |
| clk_rx loads 145 ohm | 258.9 | 42.3 | outputs rise together, spine_drv tail loses headroom |
| clk_rx tail 5 mA | 251.8 | 37.6 | same |
| clk_rx pair well on vdd | 283.1 | 42.6 | tail 66 mV higher |
| same, pair 300 um | 302.2 | 47.3 | steers, but 6 ps slower |
| same, pair 200 um at 0.18 um | 269.7 | 48.9 | slower, less gain |
| well on vdd, pair 300 um, 5 mA into 103 ohm, switches 200 um | 307.1 | 43.6 | kept |

Raising clk_rx's swing by the loads or the tail alone does not help. Both lift the low output
along with the high one, which moves spine_drv's tail toward vdd and starves its current source.
What helps is to lift clk_rx's tail above its outputs and to lower the pair's current density.

## Fix

- The clk_rx pair's n-well moves from the tail to vdd. Body effect raises the tail by about 60 mV,
  which takes the on device out of deep triode.
- The clk_rx pair goes from 200 to 300 um, so it runs at 8 uA/um and steers harder on 0.2 V.
- To get back the speed that the wider pair costs, the clk_rx tail goes from 4 to 5 mA and the
  loads from 125 to 103 ohm. The output swing stays near 0.5 V and its common mode stays low.
- The spine_drv switches go from 180 to 200 um.

spine_drv's tail is unchanged. The table gives the clk_rx bench with the cells as left, from
`signoff sim signoff/slice.toml clk_rx --corner C --at vdd=V --at temp=T -j 1` at each corner's
own supply and temperature, and `signoff sim signoff/crossed.toml clk_rx --corner
ss_passives_fast -j 1` (schematic). The figures before come from the same decks with the
previous clk_rx and spine_drv put back, so both columns share every other cell.

| corner | far swing, mV | pad to spine, ps | clk_rx, mW | spine_drv, mW |
| --- | --- | --- | --- | --- |
| fast, 1.14 V, 105 C | 260.4 to 307.1 | 41.2 to 43.6 | 4.74 to 5.82 | 14.06 to 14.24 |
| typical | 351.9 to 389.1 | 46.4 to 47.8 | 4.74 to 5.81 | 13.80 to 14.00 |
| slow | 316.3 to 351.8 | 51.1 to 52.7 | 4.07 to 4.99 | 10.87 to 11.18 |
| fast | 365.2 to 407.6 | 41.6 to 43.2 | 5.58 to 6.84 | 16.90 to 17.05 |
| ss_passives_fast | 236.3 to 264.3 | 42.4 to 43.6 | 4.08 to 5.00 | 11.33 to 11.57 |

The off side now keeps about 14 % of spine_drv's tail at fast, 1.14 V and 105 C, against 19 %
before. The change costs about 1.3 mW at typical, most of it the extra milliampere in clk_rx,
and 1.5 to 2.3 ps from the pad to the spine.

ss_passives_fast still misses. Its low level fell from 50 to 39 mV, but the high level is
304 mV, which is the ss tail current through the bcs termination. That needs the replica bias
proposed in the note on spine_drv at the corners, not better steering.

## Spine bench

bit_clkbuf gains more from the larger swing at its inputs than the front loses, so D_clk(0) at
code 0 falls by 2 to 6 ps at every locked corner. The runs are `signoff sim signoff/slice.toml
spine --corner C --at vdd=V --at temp=T -j 1` at each corner's own supply and temperature
(schematic). The figures before come from the same decks with the previous clk_rx and spine_drv
put back, because bit_clkbuf and tx_clkgen changed in the working tree between the corners.

| figure | typical before | after | slow before | after | fast before | after |
| --- | --- | --- | --- | --- | --- | --- |
| spread_ps | 13.76 | 13.40 | 19.49 | 18.51 | 16.54 | 16.21 |
| duty_pct | 50.91 | 50.89 | 51.48 | 51.43 | 50.80 | 50.78 |
| dclk_tap1_ps | 206.46 | 202.95 | 264.43 | 258.52 | 166.98 | 164.99 |
| dclk_tap8_ps | 212.47 | 208.87 | 270.37 | 264.35 | 173.27 | 171.23 |
| dclk_tap16_ps | 219.70 | 216.01 | 277.38 | 271.24 | 180.68 | 178.54 |
