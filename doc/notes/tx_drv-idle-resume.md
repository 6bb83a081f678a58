# tx_drv: first bits after an idle spell

A data lane idles with its driver disabled and its regulator up, so the line sits at 0 V for
offset calibration while the clock lanes keep running. tx_lane therefore takes two enables: den
for tx_drv and ren for tx_vreg. The clock lanes keep one enable for both.

## What failed

The idle bench deck, run by hand at typical (schematic), holds den low from power-up with ren high, then releases the
driver into 1010 as deskew training would. With the driver as it was:

- The first bit left the pad at 19 mV against about 130 mV for the bits after it. Disabling the
  driver opened every switch, so neither flying cap had ever been charged when den rose.
- vs idled at 321 mV instead of 225 mV. With no load, the follower's 300 uA bias has nowhere to
  go but the 50 uA bleed, so vs rises until the follower device nearly cuts off. Once the driver
  ran, the 200 pF of decoupling discharged to about 200 mV within 5 ns and took well over 10 ns
  to recover, so the swing of the first bits wandered by tens of percent.

## Fix

- While disabled, both phases sit on their charge switches (avs and bgnd closed, both output
  switches open), so both caps hold vs when den rises.
- A dummy load (switch and rppd, about 100 ohm) draws from vs what the running driver draws. vs
  then keeps its loaded level through the idle spell. The rppd tracks the terminations over
  corners.
- The charge gate of each phase is a NOR of charge and idle in place of the NAND of charge and
  en. idle sits on the outer pair of the NOR, so charge switches through the inner pair. With the
  inputs the other way round the drv_droop deck at fast read 14.85 % droop against 14.17 % before
  the change. As drawn, the drv_droop bench reads 14.25 % at fast and 11.67 % at typical, where
  it read 11.6 % before the change.
- The enable is staggered. The drive phases start six inverters after den rises and stop at once
  when it falls, while the charge switches, the release switch and the dummy load do the
  opposite. No drive switch closes while a charge switch or the release is still on.

With the fix the idle bench (schematic) reads:

| corner | pad while idle | settled launch swing | first bit | lowest of the first eight | largest vs step after resume |
|---|---|---|---|---|---|
| typical | 1 uV | 140.8 mV | 100.5 % | 100.5 % | 7.8 mV |
| slow | 1 uV | 129.7 mV | 105.5 % | 102.0 % | 7.9 mV |
| fast | 1 uV | 151.3 mV | 97.4 % | 97.4 % | 8.3 mV |

The launch swing is read at the TX pad, where the line's impedance above 1 GHz lifts it above
vs/2. The vs step includes the ripple of the running driver. At slow the first bits leave a few
percent high, because a flying cap charged through a whole idle spell holds more than one charged
for half a period. The dummy draws about 2 mA only while the driver is idle.

## Run time of the bench

The operating point already holds the regulator at its loaded level with the dummy on. The
average of vs over each nanosecond from 2 ns to the resume stayed at 228.368 mV (typical, by
hand). The idle spell before the resume is therefore set by the serializer, not the regulator.
Its first word reaches de about 4.2 ns after c8 first rises, and the driver must not start
before that. The bench now runs:

- ck from 0, with reset released in its first high phase (0.175 ns) and den 7.75 ns later. This
  is a whole number of ci periods earlier than before, so the resume falls at the same point of
  the drive phase. The serializer loads the same word every c8 cycle, so c8's phase at the resume
  does not matter. de is valid 0.5 ns before den rises and 1.1 ns before the first drive phase
  (typical).
- The idle readings over the last 4.5 ns before the resume, as before.
- 24.75 ns in all, 0.35 ns past the last drive edge read at slow.
- trtol = 10 under a 40 ps step limit, in place of the 10 ps limit that the print step set.

The old figures are from the logs of the last whole CI run (30 ns, resume at 12.5 ns), the new
ones from `signoff sim signoff/slice.toml idle --corner C -j 1` on the same cells (schematic):

| figure | typical, old / new | slow, old / new | fast, old / new |
| --- | --- | --- | --- |
| pad while idle, uV | 1.08 / 0.84 | 1.41 / 1.16 | 0.80 / 0.65 |
| vs while idle, mV | 228.368 / 228.368 | 229.188 / 229.188 | 231.036 / 231.036 |
| settled launch swing, mV | 140.757 / 140.609 | 129.735 / 129.570 | 151.267 / 151.391 |
| lowest of the first eight, % | 100.544 / 100.529 | 102.014 / 102.105 | 97.420 / 97.363 |
| largest vs step after resume, mV | 7.764 / 7.768 | 7.862 / 7.862 | 8.268 / 8.240 |
| den to first drive edge, ns | 0.627 / 0.643 | 0.877 / 0.884 | 0.465 / 0.469 |
| CPU seconds | 162 / 87 | 137 / 74 | 146 / 106 |

Each launch level moved by less than 0.3 % and each drive edge by less than 17 ps. Most of the
edge shift comes from trtol, because the 40 ps limit alone moved the first drive edge by 3.4 ps
(typical, by hand). The old CPU times are ngspice by hand on the CI run's decks, the new
ones the signoff runs. Each run had about five other simulations beside it on the machine, and
a second run of the new fast deck by hand took 87 s, so these times can move by 20 %.
