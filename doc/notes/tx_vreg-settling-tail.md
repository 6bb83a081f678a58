# tx_vreg: slow settling after the driver starts

## What failed

The first follower was biased by a 100 uA current source at node x, damped by 2 kohm in series
with 10 pF to vdd. The series capacitor gave the loop high gain only below about 1 MHz. When the
driver started, vs fell from 225 mV to 179 mV within a few nanoseconds and then recovered at about
1 mV/ns, with a time constant near 1 us set by the 10 pF and the high impedance at x.

## Fix

The current source and the RC are replaced by a plain 2 kohm rppd from vdd to x. It carries the
follower's 300 uA at the normal gate drive of the pass device, and it keeps the pole at x above the
loop's unity-gain frequency with the 200 pF of decoupling. The loop now settles in a few
nanoseconds. The cost is a finite output resistance of about 10 ohm, so vs moves about 10 mV
per milliampere of load change. This is acceptable because the driver's supply current does not
depend on the data.
