# tx_drv: notch at the bit boundary

## What failed

With minimum-size NOR gates and final drivers at a fan-out of about five, the non-overlap gap
between the two phases was about 70 ps, and the switch gates took 80 to 100 ps to swing. The pad
was undriven for most of that time and, between two equal bits, fell from 100 mV to about 12 mV at
every boundary.

## Fix

We widened the non-overlap NORs (4u/16u) and raised the final gate drivers to a fan-out of about
three. The gap at the switch thresholds is now about 30 ps at typical and the dip between equal
bits reaches about 40 mV. The gap cannot go to zero, because it is what keeps the two flying
capacitors from shorting through the output node when their bits differ.
