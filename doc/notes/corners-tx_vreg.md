# tx_vreg: vs low with slow devices and low-sheet-resistance rppd

## What was seen

The vreg bench (tx_vreg under a switching tx_drv, schematic) held vs within 3 mV of 225 mV at
typical, slow and fast, but at the crossing of slow devices with fast passives (ss, 1.14 V,
105 C, res and cap bcs) it gave 178 mV, against the 200 mV that the driver needs to launch
±100 mV. Its ripple there was 7.0 mV. At the opposite crossing (ff, 1.26 V, -20 C, res and cap
wcs) vs rose to 280 mV.

| corner | vs, mV | ripple, mV pp | run |
| --- | --- | --- | --- |
| typical | 224.9 | 9.3 | `signoff sim signoff/slice.toml vreg --corner typical` |
| slow | 225.1 | 7.6 | same, slow |
| fast | 227.8 | 11.5 | same, fast |
| slow_cold | 210.9 | 7.2 | `signoff sim signoff/crossed.toml vreg --corner slow_cold` |
| fast_hot_low | 224.1 | 10.5 | same, fast_hot_low |
| ss_passives_fast | 178.0 | 7.0 | same, ss_passives_fast |
| ff_passives_slow | 280.0 | 11.7 | same, ff_passives_slow |

The bench drives cells/tx_drv.sp as modified at 18:27 UTC (2026-12-20). Run again with the
version of 19:41, ss_passives_fast gave 178.1 mV and 6.8 mV. The ripple exceeds the plan's 10 mV
at the locked fast corner as well, so that part is not a crossing effect.

## Cause

vs is the reference branch current times Rref (4.5 kohm rppd), shifted by the difference
between the gate-source voltages of XM1 and its replica XM1r. We ran the block's operating
point alone with a 2.1 mA DC load on vs at every corner, and then twice more with ideal
sources standing in for parts of it, to split the error (diagnostic decks only, not the cell):

| corner | branch current, uA | Rref, ohm | XM1, uA | vs as is, mV | exact 50 uA, mV | and XM1 at 300 uA, mV |
| --- | --- | --- | --- | --- | --- | --- |
| typical | 50.1 | 4515 | 292 | 228.5 | 227.9 | 226.4 |
| slow | 46.2 | 5031 | 280 | 226.5 | 249.1 | 245.0 |
| fast | 55.0 | 4045 | 296 | 233.0 | 209.5 | 208.8 |
| ss_passives_fast | 46.3 | 4128 | 337 | 176.7 | 195.4 | 202.9 |
| ff_passives_slow | 54.8 | 4928 | 247 | 286.6 | 259.9 | 251.2 |

Two effects add at this crossing:

- The copies of the 50 uA reference (bias, then the local mirror XMn_in, XMp_d, XMp_ref) lose
  about 8 % with ss devices at 1.14 V and gain about 10 % with ff devices at 1.26 V, because
  each copy's drain sits at vdd less the other mirror's diode voltage while its diode sits at
  its own gate voltage. At the locked corners this error runs against rppd (slow pairs a low
  current with wcs, fast a high current with bcs), so vs stays within 3 mV of 225 mV. At
  ss_passives_fast the low current meets the low resistor.
- XM1's current is set by the pass device's gate voltage across XRx, not by a copy of the
  reference. With ss devices at 105 C and XRx at bcs it runs 337 uA against 278 uA in six
  replicas, so vs sits 14 mV below the replica's source.

## Proposed mend

Not made here. Each step was estimated from the diagnostic operating points above, not from a
redrawn cell:

- Cascode the reference copies (or give each copy its diode's drain voltage) in bias and in
  tx_vreg's local mirror. With an exact 50 uA in the branch, vs spans 195 to 260 mV over the
  seven corners.
- Bias XM1 from a copy of the reference in parallel with a larger XRx, so that it runs six times
  the replica current. This adds about 7 mV at ss_passives_fast. The settling note on tx_vreg
  must be read first, because a current source alone at x gave a slow pole.
- Raise Rref by about 5 % (4.5 to 4.73 kohm) so that the bcs corners keep vs near 213 mV. This
  raises the driver current by the same share.

The lane has not been run at ss_passives_fast. `signoff sim signoff/crossed.toml lane --corner
ss_passives_fast` would show whether eye_height holds there.

Because `at` cannot set res or cap, this case cannot be held by a row in signoff/slice.toml. It
is listed in doc/corners.md.
