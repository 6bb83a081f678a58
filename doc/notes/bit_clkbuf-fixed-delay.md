# bit_clkbuf: fixed delay at code 0

The buffer needs about 90 to 110 ps at code 0 (typical) to place D_clk(0) near 200 ps. The first pass gave 243 ps, and about 160 ps of that was spent after stage B in the AC-coupled inverter converter.

## What we changed

The deskew loads in stages A and B are now drawn at l=2u with half the width. The gate area, and so the on-state capacitance, is unchanged. The off-state junction and overlap capacitance halves, and that capacitance is what every code, including code 0, pays. The code-0 delay fell by about 19 ps at typical, while the range and the duty cycle stayed as before.

## Why the converter is slow

A thin-oxide inverter biased at its own trip point (about 0.6 V) carries little current in this kit. An sg13_lv_nmos 1 um wide gives about 18 uA at 0.6 V gate and 86 uA at 0.8 V, and the PMOS gives about half of that. With the 0.23 V coupled swing of the first pass, the first inverter behaves as a 0.2 mS/um small-signal amplifier. Even with a full-swing input, a fan-out-3 inverter stage takes about 35 ps. Every extra inverter made things worse (two inverters after a level shifter gave a 150 to 170 ps converter).

## Converter tried in this pass

We AC coupled stage B onto an NMOS pair (500 uA tail, 8 um devices, gates biased at 0.9 V through 10 kohm). Its resistor-divider loads were set so the output common mode sits near the trip point of a single 3u/5u output inverter. At typical this gave:

| code | delay (ps) | duty (%) |
| --- | --- | --- |
| 0 | 185 | 49.8 |
| 16 | 301 | 50.0 |
| 31 | 407 | 50.1 |

The cell drew about 2.1 mA. At the slow corner the duty cycle fell to between 29 and 44 %, and ck at code 31 swung only to 0.76 V. Stage B has only 0.23 V of swing there, and a single inverter cannot restore that into 45 fF. Biasing the output inverter from a replica through a second coupling cap did not help at slow. The converter was not adopted.

## Open points

- A converter that meets 110 ps most likely needs a second current-steering gain stage after the NMOS pair, so that the output inverter sees almost full rail swing, and a few hundred microamps more supply current.
- The alternative is a larger load resistor in stage B with proportionally smaller deskew loads, so that the last CML stage already swings about 0.6 V.
