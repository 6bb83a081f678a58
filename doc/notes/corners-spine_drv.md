# spine_drv: far-tap swing at 105 C with bcs passives

## What was seen

The clk_rx bench (the forwarded clock pair from the pads through clk_rx, spine_drv and the loaded
spine, schematic) reads the swing of each spine line at taps 1, 8 and 16. The bit buffers need
0.3 V at the far tap. Both crossings at 105 C with bcs passives fell short: 261 mV with ff devices
at 1.14 V (fast_hot_low) and 236 mV with ss devices (ss_passives_fast).

| corner | far tap low, mV | far tap high, mV | far swing, mV | run |
| --- | --- | --- | --- | --- |
| typical | 37 | 389 | 352 | `signoff sim signoff/slice.toml clk_rx --corner typical --at vdd=1.2 --at temp=27` |
| slow | 36 | 353 | 317 | same, slow (its own 1.14 V and 105 C) |
| slow_cold | 6 | 375 | 369 | `signoff sim signoff/crossed.toml clk_rx --corner slow_cold` |
| fast_hot_low | 78 | 338 | 261 | same, fast_hot_low |
| ss_passives_fast | 49 | 286 | 236 | same, ss_passives_fast |

The runs used the spine_drv circuit of 18:41 UTC (2026-12-20; the file of 20:09 differs only in a
comment) and cells/top/clock_path.sp of 19:22, with cells/bit_clkbuf.sp of 19:11, except
fast_hot_low, which had the bit_clkbuf of 19:55.

Since the row spine_swing_hot_low puts clk_rx at 1.14 V and 105 C, that supply and temperature
apply at every corner of the bench unless `--at` gives the corner's own, so the typical command
above carries them (the row did not exist when the figures were made).

## Cause

At fast_hot_low the tail is not short of current. spine_drv draws 12.3 mA there (14.1 mW at
1.14 V), and the two levels add up to 416 mV, about the whole tail through the 34 ohm that the
bcs termination gives. The far tap's low level of 78 mV shows that about a fifth of the tail stays
on the off side. The switch pair was narrowed to 180 um to speed up clk_rx (see the note on the
switch width), so it needs more gate drive to steer fully. clk_rx's drive is its tail current
through 125 ohm rppd loads, which are bcs here.

At ss_passives_fast a second effect adds. Each spine line ends in a 37 ohm rppd to vss, so the
high level is the steered tail current times that resistor. The tail copies the bias reference,
which loses current with ss devices at 1.14 V, and the tail was widened to 680 um to give
316 mV at slow, where the termination is wcs. With bcs the termination is about 18 % lower, and
the high level falls from 353 to 286 mV.

The low level rises as well, from 36 to 49 mV, as at fast_hot_low. The bench does not print
clk_rx's output swing, so the steering was read only from the far tap's two levels. At slow_cold,
with the same wcs passives as slow but at -20 C, the low level is 6 mV.

## Proposed mend

None of these was tried here.

- Give clk_rx more output swing (larger loads or tail), so that the 180 um pair steers fully at
  105 C. The narrow pair's speed gain is kept. This is the mend for fast_hot_low.
- The swing is a current times a resistance, and the reference is a current, so with a fixed tail
  it follows rppd by ±10 % on top of the device spread. A replica bias removes that: a half-size
  copy of one spine_drv side into a scaled rppd, with a small loop that sets the tail so the
  replica's high level equals a fraction of vdd taken from an rppd divider. The swing then
  follows vdd instead of the product of current and sheet resistance.
- Short of that, widen the tail by about 30 % (680 to 880 um), which costs about 4 mW at typical.

fast_hot_low can be held by a project row on the clk_rx bench at the fast corner with the supply
and temperature moved (`at = {vdd = 1.14, temp = 105}`). ss_passives_fast needs bcs passives,
which `at` cannot set, so it is listed in doc/corners.md.

The bit buffers still work on this swing. The spine bench at ss_passives_fast (bench of 20:25,
bit_clkbuf of 19:55) met clock_spread with 22.7 ps and duty_far with 52.2 %, so 2.3 ps and
0.8 % were left. At fast_hot_low, on 261 mV, it gave 19.9 ps and
51.5 %.

## Mended

The fast_hot_low miss came mostly from clk_rx, whose on side went into triode with fast devices at
105 C. The fix (clk_rx pair well on vdd, wider pair, 5 mA into 103 ohm, 200 um switches) and its
runs are in the note on spine_drv steering at 105 C. The far tap now swings 307 mV there and
264 mV at ss_passives_fast, which still misses.
