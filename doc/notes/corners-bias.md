# bias: mirror copies at slow and cold

## What was seen

The bias_op bench (the 50 uA reference into bias, operating point, schematic) gave these copies
of the reference in the vbn and vbp diodes:

| corner | ibn, uA | ibp, uA |
| --- | --- | --- |
| typical | 50.2 | 50.1 |
| slow | 48.0 | 48.4 |
| fast | 52.7 | 52.2 |
| slow_cold | 47.8 | 48.2 |
| fast_hot_low | 50.8 | 50.6 |
| ss_passives_fast | 48.0 | 48.4 |
| ff_passives_slow | 52.7 | 52.2 |

bias holds only cap_cmim as passives, so the passive crossings repeat slow and fast. At
slow_cold the copies fall 0.2 uA below the locked slow corner, the only crossing outside the
locked corners' range.

## Cause

Each copy's drain sits at vdd less the other mirror's diode voltage, while its diode sits at its
own gate voltage. With ss devices at 1.14 V the copies have less drain voltage than their diodes
and lose current, more at -20 C where the threshold is higher. With ff devices at 1.26 V they gain.

The 0.2 uA alone changes nothing that a bench reads. The same error in bias and again in
tx_vreg's local mirror accounts for about 19 mV of the 48 mV by which vs falls at
ss_passives_fast (see the tx_vreg note on the crossed corners).

## Proposed mend

Cascode the two copies (XMn1 and XMp1) or give each copy its diode's drain voltage, together with
the tx_vreg mend. No row is proposed for the bias alone.
