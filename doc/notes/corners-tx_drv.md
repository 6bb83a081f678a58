# tx_drv: launch and droop at the crossed corners

## What was seen

The drv_droop bench (tx_drv and tx_vreg into a 50 ohm rppd and 150 fF, twelve ones, twelve zeros,
schematic) reads the pad at mid-UI and the flying-cap droop over a UI. The driver should launch
±100 mV, and the plan allows 12 % of droop.

| corner | pad high, mV | pad low, mV | droop, % | run |
| --- | --- | --- | --- | --- |
| typical | 101.2 | -99.5 | 12.2 | `signoff sim signoff/slice.toml drv_droop --corner typical` |
| slow | 106.1 | -96.6 | 9.5 | same, slow |
| fast | 104.7 | -100.1 | 14.8 | same, fast |
| slow_cold | 95.2 | -95.3 | 9.1 | `signoff sim signoff/crossed.toml drv_droop --corner slow_cold` |
| fast_hot_low | 99.4 | -93.4 | 14.5 | same, fast_hot_low |
| ss_passives_fast | 83.1 | -74.4 | 12.5 | same, ss_passives_fast |
| ff_passives_slow | 131.8 | -127.0 | 11.0 | same, ff_passives_slow |

The runs used cells/tx_drv.sp as modified at 18:27 UTC (2026-12-20), with the enable split,
except ss_passives_fast, which was run again on the version of 19:41 (the first run gave 83.0 mV,
-73.9 mV and 12.9 %). At 18:27 the droop was 0.6 points above the figures recorded before the
split (11.6 % typical, 14.2 % fast).

## Cause

- At ss_passives_fast the launch follows vs, which is 178 mV there against 225 mV at the locked
  corners (see the tx_vreg note on the same crossing). The termination is 45.6 ohm at bcs, and
  the ss switches at 105 C add resistance in series with the source match, so the low level
  loses most. The zero-driving cap starts its phase at 164 mV against 182 mV for the one-driving
  cap.
- At slow_cold vs is 211 mV. The reference copies lose current with ss devices at 1.14 V and
  -20 C, XM1 runs above six times its replica, and the wcs rppd is 1.4 % lower at -20 C than at
  105 C.
- At fast_hot_low the ff switches are weaker at 105 C than at -20 C, and the low level falls 7 mV
  short.
- Droop is set by the flying cap and the source match and termination, T/(C·(Rs+Rt)), so it is
  highest with bcs passives. It is highest at the locked fast corner (14.8 %), which the pending
  item tx_drv-droop already carries. The crossings add no worse case.

## Proposed mend

The launch shortfall at ss_passives_fast is the tx_vreg mend: a reference current that holds
50 uA at every corner and about 5 % more Rref. Scaled linearly from this run, the estimated vs of
about 213 mV there would give about 99 mV high and 89 mV low with the same switches, so the low
level would still fall short.

The passive crossing cannot be held by a row (`at` cannot set res or cap). The shortfall at
slow_cold and fast_hot_low is 5 to 7 mV, of the same order as the locked slow corner's low level
(-96.6 mV). The rows that judge the launch are eye_height and lane_errors, on the lane, which was
not run at the crossings.
