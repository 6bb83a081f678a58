# pkg_trace: skin inductance and the 50 ohm point

## What failed

The first fit set the external inductance and the capacitance so that the line showed 50 ohm
and 6.8 ps/mm at 0.8 GHz, with the skin ladder sized for -4.0 dB. The external inductance came
out at 0.03 nH/mm, and the group delay at 10 GHz fell to 2.5 ps/mm, faster than light.

The cause is the skin term itself. A resistance that rises with the square root of frequency
carries an equal internal reactance, and reaching -4.0 dB over 25 mm with 0.8 ohm/mm at DC needs
about 1.8 ohm/mm at 0.8 GHz. The internal inductance at 0.8 GHz is then about 0.2 nH/mm, more
than half of the 0.34 nH/mm that a 50 ohm, 6.8 ps/mm line has in total.

## Fix

We set the external inductance (0.34 nH/mm) and the capacitance (0.136 pF/mm) to the lossless
50 ohm and 6.8 ps/mm, as a field solver would quote them, and put the skin ladder and the
dielectric branch on top. The wavefront now travels at 6.8 ps/mm and the loss is -4.0 dB at
0.8 GHz. The price is that the line looks like about 77 ohm at 0.8 GHz, and its delay depends
on how it is measured:

| measure | delay (ps) |
|---|---|
| sqrt(LC), lossless | 170 |
| step, 10 % of final value | 170 |
| group delay at 0.8 GHz | 211 |
| step, 50 % of final value | 228 |

The 50 ohm terminations therefore see a small reflection at 0.8 GHz, which is already included
in the -4.0 dB figure and in the pulse response that the model takes from the lane.
