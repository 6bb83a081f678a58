# DRC and LVS on the first drawing of bit_clkbuf and rx_sampler

The drawing script (layout/bit_clock.py) places the kit's SG13_dev PCells and draws every wire
itself. These are the failures that the kit's KLayout deck and the LVS of `signoff run
signoff/bit_clock.toml --only drc,lvs` found on the way, with what was changed.

## Schematic sizes off the drawing grid

The deskew loads were sized in the schematic to 0.1 nm (w=0.2425u, 0.531u, 1.0625u, 1.545u with
two fingers, 0.643u). The PCell draws what it is given, so the gate, contact and metal shapes fell
off the 5 nm grid (the Offgrid checks, 300 shapes). The schematic now gives 0.24u, 0.53u, 1.06u,
1.54u and 0.64u, each under 1 % from before. A finger under 0.3 um must also be a multiple of
10 nm, or the PCell draws it without contacts.

## Narrow fingers are dog-bones

A finger under 0.3 um wide is drawn with 0.3 um of active at its contacts, and its poly runs to
0.45 um. The gate bar that joins the fingers was placed from the finger width, so it came 0.04 um
from the dog-bone's active (Gat.d, 0.07 um). The bar is now placed from the active that the PCell
drew.

## Implant and salicide block spacing

- pSD.b (0.31 um): rppd's pSD reaches 0.61 um beyond its body, and the guard ring's own pSD came
  0.29 um from it. The ring's pSD now encloses its active by 0.03 um, and the rows keep 0.7 um
  from the ring above them.
- Sal.b (0.42 um): two resistors side by side at the row's 0.8 um pitch left their salicide blocks
  0.40 um apart. Each resistor now takes 0.1 um more.

## Vias and top metal

- V2.b (0.22 um): three Via2 cuts at 0.4 um pitch where a supply rail meets its trunk. Two cuts
  0.42 um apart now.
- TM1.b (1.64 um): the TopMetal1 strap from a MIM's top plate to its pad left a notch of 0.9 um
  against the plate, and the next MIM's plate came 1.56 um from the pad. The strap is one
  rectangle, the pad is 3 um beyond the MIM, and the next MIM starts 2.8 um after the pad.
- M3.d (0.144 um2): a net with a single pin in a unit got a 0.4 um track. Tracks are now at least
  0.75 um long.

## LVS

The first LVS refused both cells before comparing anything, because their schematics still held
the estimated wire capacitors, which no layout can draw. A drawn cell's schematic has none: its
extraction carries the wiring.

Once the schematics were clean, both cells matched on the first run. The dummies (every terminal on
the row's supply) are dropped by the comparison, and the parallel units of a split device are
merged.
