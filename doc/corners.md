# Crossed corners

The locked corners pair slow devices with the low supply, 105 °C and wcs passives (slow), and
fast devices with the high supply, -20 °C and bcs passives (fast). The specification's range of
1.2 V ±5 % and -20 to 105 °C also allows the four crossings below, which no locked corner
covers. We ran each block's shortest bench once at the crossings that bear on it, on the
schematic netlists, outside CI. The locked corners are unchanged.

| crossing | devices | vdd | temp | res and cap | hbt |
| --- | --- | --- | --- | --- | --- |
| slow_cold | ss | 1.14 V | -20 °C | wcs | wcs |
| fast_hot_low | ff | 1.14 V | 105 °C | bcs | bcs |
| ss_passives_fast | ss | 1.14 V | 105 °C | bcs | wcs |
| ff_passives_slow | ff | 1.26 V | -20 °C | wcs | bcs |

wcs is the high sheet resistance and high capacitance. The two passive crossings keep the supply
and temperature of the locked corner whose devices they use.

## Running

signoff/crossed.toml defines the four crossings with the project's benches and no rows. It does
not include the locked limits, so signoff judges nothing in it and CI never runs it. One bench
at one crossing runs with

    signoff sim signoff/crossed.toml BENCH --corner CROSSING -j 1 --out build/crossed/BENCH-CROSSING

and `make crossed` runs the whole set, 38 runs of about 2.3 CPU-hours in all, estimated from the
run times here. The sampler's mismatch samples come from its row, so its two device crossings
run on signoff/slice.toml as the slow corner with `--at temp=-20` and the fast corner with
`--at vdd=1.14 --at temp=105`, each with `--samples 3`.

tx_clkgen, tx_ser, rx_sampler, rx_deser and rx_clkdiv hold no rppd or cap_cmim, so at the passive
crossings they see exactly the locked slow and fast corners. Their benches ran at slow_cold and
fast_hot_low only.

## Results

Every figure is from the schematic netlists, one run of the named bench at the named crossing.
The target is the row's limit where a row reads the figure, else the plan's target, else the
range of the same figure at the locked corners, which we ran for reference where no record
existed. The last column gives the modification time (UTC, 2026-12-20) of each file that was
being changed while these runs were made, or "checkout" where the block and bench were as in
commit 9ac22ef.

| block | bench | crossing | figure | target | result | version |
| --- | --- | --- | --- | --- | --- | --- |
| bias | bias_op | slow_cold | copies 47.8 and 48.2 uA | 48.0 to 52.7 uA (locked corners) | miss, 0.2 uA low | checkout |
| bias | bias_op | fast_hot_low | 50.8 and 50.6 uA | same | pass | checkout |
| bias | bias_op | ss_passives_fast | 48.0 and 48.4 uA | same | pass | checkout |
| bias | bias_op | ff_passives_slow | 52.7 and 52.2 uA | same | pass | checkout |
| pkg_trace, io_pad, rx_term | channel | slow_cold | -4.00 dB, 147.7 fF, 54.2 ohm | -4.0 dB, 150 fF (147.3 to 153.2 at the locked corners), 50 ohm ±10 % | pass | checkout |
| pkg_trace, io_pad, rx_term | channel | fast_hot_low | -4.00 dB, 153.2 fF, 45.6 ohm | same | pass | checkout |
| pkg_trace, io_pad, rx_term | channel | ss_passives_fast | -4.00 dB, 153.2 fF, 45.6 ohm | same | pass | checkout |
| pkg_trace, io_pad, rx_term | channel | ff_passives_slow | -4.00 dB, 147.3 fF, 54.2 ohm | same | pass | checkout |
| tx_ser | tx_ser | slow_cold | 0 of 32 bits wrong | 0 | pass | tx_clkgen checkout |
| tx_ser | tx_ser | fast_hot_low | 18 of 32 bits wrong | 0 | not judged, the bench is out of step with tx_clkgen (18 at typical too) | tx_clkgen 18:28 |
| rx_deser, rx_clkdiv | deser_timing | slow_cold | setup, hold 755, 450 ps (code 0), 525, 680 ps (code 31), 0 wrong words | 300 ps each, 0 | pass | checkout |
| rx_deser, rx_clkdiv | deser_timing | fast_hot_low | 705, 523 ps (code 0), 475, 753 ps (code 31), 0 wrong words | same | pass | checkout |
| tx_clkgen | tx_clocks | slow_cold | I/Q spacing 309.6 ps, 0 order errors, ci duty 50.7 % | 312.5 ± 5 ps, 0 | pass | cell 19:50, bench 19:57 |
| tx_clkgen | tx_clocks | fast_hot_low | 311.4 ps, 0, 50.6 % | same | pass | cell 19:50, bench 19:57 |
| tx_vreg | vreg | slow_cold | vs 210.9 mV, ripple 7.2 mV | vs at least 200 mV, ripple at most 10 mV | pass | tx_drv 18:27 |
| tx_vreg | vreg | fast_hot_low | 224.1 mV, 10.5 mV | same | miss, ripple (fast: 11.5) | tx_drv 18:27 |
| tx_vreg | vreg | ss_passives_fast | 178.1 mV, 6.8 mV | same | miss, vs | tx_drv 19:41 |
| tx_vreg | vreg | ff_passives_slow | 280.0 mV, 11.7 mV | same | miss, ripple (fast: 11.5) | tx_drv 18:27 |
| tx_drv | drv_droop | slow_cold | pad +95.2 and -95.3 mV, droop 9.1 % | ±100 mV, at most 12 % | miss, launch (slow: -96.6) | tx_drv 18:27 |
| tx_drv | drv_droop | fast_hot_low | +99.4 and -93.4 mV, 14.5 % | same | miss, launch and droop (fast: 14.8 %) | tx_drv 18:27 |
| tx_drv | drv_droop | ss_passives_fast | +83.1 and -74.4 mV, 12.5 % | same | miss, launch and droop | tx_drv 19:41 |
| tx_drv | drv_droop | ff_passives_slow | +131.8 and -127.0 mV, 11.0 % | same | pass | tx_drv 18:27 |
| rx_sampler | sampler, 3 samples | slow_cold | offset at most 0.78 mV, decision 204.5 to 207.1 ps, trim ends -45.7 and +50.4 mV at worst, mean LSB 1.71 to 1.86 mV | 10 mV (row), 150 ps, ±35 mV, 3 mV | miss, decision (slow: 215.9) | bench 19:29 |
| rx_sampler | sampler, 3 samples | fast_hot_low | 1.09 mV, 141.7 to 143.2 ps, -52.7 and +52.7 mV, 1.86 to 2.08 mV | same | pass | bench 19:29 |
| clk_rx, spine_drv | clk_rx | slow_cold | far-tap swing 369 mV | at least 300 mV | pass | spine_drv 18:41, bit_clkbuf 19:11 |
| clk_rx, spine_drv | clk_rx | fast_hot_low | 261 mV, then 307 mV after the mend | same | miss, then pass (row spine_swing_hot_low) | spine_drv 18:41 circuit, bit_clkbuf 19:55; mend in commit 25b56f6 |
| clk_rx, spine_drv | clk_rx | ss_passives_fast | 236 mV, then 264 mV after the mend | same | miss | spine_drv 18:41, bit_clkbuf 19:11; mend in commit 25b56f6 |
| bit_clkbuf | deskew | slow_cold | range 279.1 ps, steps 7.6 to 15.1 ps, duty 51.4 % at worst; after the mend 259.8 ps, 6.67 to 9.78 ps, 51.43 % | range 100 ps (row; plan 190 at fast), steps 0 to 10 ps (rows), duty 50 ± 1.5 % | miss, step (slow: 9.5 ps), then pass (row deskew_step_cold) | cell 19:55, bench 20:12; mend in commit 83d7cf0 |
| bit_clkbuf | deskew | fast_hot_low | range 189.2 ps, steps 5.4 to 7.2 ps, duty 51.7 % at worst | range 100 ps (row; plan 190 at fast), steps 0 to 10 ps (rows), duty 50 ± 1.5 % | miss, duty and plan range (fast: 191.2 ps, 51.1 %) | cell 19:55, bench 20:12 |
| bit_clkbuf | deskew | ss_passives_fast | 206.9 ps, 5.6 to 8.6 ps, 51.9 % | same | miss, duty (plan only) | cell 19:55, bench 19:34 |
| bit_clkbuf | deskew | ff_passives_slow | 214.4 ps, 4.6 to 8.1 ps, 50.7 % | same | pass | cell 19:55, bench 20:12 |
| spine, spine_drv, clk_rx, bit_clkbuf | spine | ss_passives_fast | spread 22.7 ps, far-tap duty 52.2 %, pad to ck at tap 8 285 ps | 25 ps, 47 to 53 % (rows) | pass | bit_clkbuf 19:55, bench 20:25 |
| spine, spine_drv, clk_rx, bit_clkbuf | spine | fast_hot_low | 19.9 ps, 51.5 %, 200 ps | same | pass | bit_clkbuf 19:55, bench 20:25 |
| spine, spine_drv, clk_rx, bit_clkbuf | spine | slow_cold | spread 20.5 ps, far-tap duty 51.1 %, pad to ck at tap 8 274 ps | 25 ps, 47 to 53 % (rows) | pass (no operating point on the bench of 20:25) | bench and tx_clock of commit aed0339 |

## Misses

These fail at a crossing and pass at the locked corners:

- bit_clkbuf at slow_cold. The largest deskew step was 15.1 ps against the specification's 10 ps
  (9.5 ps at slow), at the carry where stage B's third segment replaces stage A's binary loads.
  Segment 3 now sits mostly on stage A, and the step reads 9.78 ps there (deskew bench with
  `--at temp=-20`, schematic). See `notes/corners-bit_clkbuf.md` and
  `notes/bit_clkbuf-carry-cold.md`.
- clk_rx and spine_drv at fast_hot_low and ss_passives_fast. The far tap swung 261 and 236 mV
  against 0.3 V (317 mV at slow). clk_rx's tail ran out of headroom at 105 °C, so spine_drv's
  pair did not steer fully, and at ss_passives_fast the bcs termination lowers the high level as
  well. After the mend to clk_rx and spine_drv the far tap swings 307 mV at fast_hot_low (met)
  and 264 mV at ss_passives_fast (still missed, a current times the bcs termination). The spine
  bench met clock_spread and duty_far at both before the mend (22.7 ps and 52.2 % at
  ss_passives_fast, 19.9 ps and 51.5 % at fast_hot_low). See `notes/corners-spine_drv.md` and
  `notes/spine_drv-steering-hot.md`.
- tx_vreg and tx_drv at ss_passives_fast. vs is 178 mV and the pad reaches +83 and -74 mV,
  because the reference copies lose 8 % with ss devices at 1.14 V while the rppd is bcs. At the
  locked corners the two errors cancel. The lane was not run there, so the effect on eye_height
  is not known. See `notes/corners-tx_vreg.md` and `notes/corners-tx_drv.md`.
- bit_clkbuf duty at fast_hot_low and ss_passives_fast: 51.7 and 51.9 % against the plan's
  ±1.5 %, inside the row's ±3 %. fast_hot_low's range of 189.2 ps is also 0.8 ps under the plan's
  190 ps for fast.
- bias at slow_cold: the copies are 0.2 uA under the slow corner's. See `notes/corners-bias.md`.

These miss at a crossing by no more than at a locked corner, so the crossings add nothing new:
vreg ripple (11.5 mV at fast), tx_drv droop (14.8 % at fast, already pending), the sampler's
decision time (215.9 ps at slow against the plan's 150 ps), and the tx_drv launch at slow_cold and
fast_hot_low (5 to 7 mV short, -96.6 mV at slow).

tx_ser's 18 wrong bits at fast_hot_low come from its bench, whose words are timed for tx_clkgen
before the reset synchroniser. See `notes/corners-tx_ser.md`.

The spine bench at slow_cold first found no operating point. Run again on commit aed0339, with
the clock lanes starting idle and no node shunt, source stepping converges and both rows are met
(see `notes/corners-spine.md`).

## Keeping the crossings

A device crossing can be held in CI by a project row in signoff/slice.toml that names one locked
corner and moves its supply and temperature with `at`. Two of the misses above fit:
deskew_step_cold (deskew.max_step_ps at most 10 ps at slow with `at = {temp = -20}`) and
spine_swing_hot_low (clk_rx.swing_far_mv at least 300 mV at fast with `at = {vdd = 1.14, temp =
105}`). `at` cannot set res or cap, so the passive crossings cannot be rowed. They stay in this
document and are run by hand.

## Not run

- The lane at any crossing. A lane run takes 40 to 80 CPU-minutes, and ss_passives_fast, where
  the launch is lowest, is the one to run first
  (`signoff sim signoff/crossed.toml lane --corner ss_passives_fast`).
- tx_ser at fast_hot_low on the current tx_clkgen, until its bench is in step again.
- iq_spacing. tx_clocks reads the I/Q spacing at both device crossings, and the input duty sweep
  was not repeated there.
- clk_rx at ff_passives_slow, where ff devices and the wcs termination should give more swing
  than at fast, and the spine at ff_passives_slow, for lack of time. clk_rx gave
  369 mV at slow_cold.
- vreg and drv_droop at slow_cold, fast_hot_low and ff_passives_slow on tx_drv of 19:41. They ran
  on the version of 18:27, which differs in the enable and idle logic.
- deskew at ss_passives_fast on the bench of 20:12.

The runs took 152 CPU-minutes, one ngspice at a time, including the reference runs at the
locked corners and the diagnostic operating points in the notes.
