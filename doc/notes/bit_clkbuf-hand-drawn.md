# bit_clkbuf drawn by hand

layout/bit_clkbuf.py places each PCell of bit_clkbuf at coordinates chosen for its circuit and
draws each wire itself. The cell is 62.0 by 40.0 um (2,480 um2) with its origin at the lower left
corner, and it extracts as 94 devices against 70 in the schematic.

## Floorplan

The left 28 um hold the clock path up to stage B and the decode below it. The right 30 um hold
the CMOS conversion under the two coupling capacitors.

- Decode (bottom left): one NMOS row and one PMOS row facing each other, each gate a Metal2 column
  from its NMOS to its PMOS. k0 to k4 come in from the left edge on Metal3 between the rows, and
  each stage's output reaches the next stage's input on Metal1 at one height. The six outputs leave
  upwards on Metal2, t1, t2 and t3 with one Metal3 jog each under the loads.
- Deskew loads (above the decode): stage A's loads in one block, stage B's in another beside it,
  one row for each gate line, the p load from the block's left edge and the m load to its right
  edge, one poly gate bar under both. ap, am, cp and cm are Metal2 rails on the blocks' outer
  edges, and the four load resistors lie on their sides above the blocks, the signal end on the
  rail and the other end on the ring. XMbn stands between the blocks.
- CML stages (top left): input pair at the left edge next to ip and an, its tail, the local diode
  XMbp, stage B's tail and pair. The tails face up with pb on Metal2 along their gates, and the
  pairs face down with their sources joined to the tail's drain bar. pb drops straight from the
  tails' gate line to XMbn. XCpb sits over stage B's tail with its bottom plate on the ring.
- Channel: ap and am cross from the input pair to stage B's gates on Metal3 tracks 0.7 um apart.
  cp and cm run on Metal3 to the coupling capacitors' pads.
- CMOS conversion (right): output inverters, hold latch and replica in a row pair, with ck, ckb,
  vm, xm and xp on Metal3 between the rows. xp and xm come down on Metal4 from the bottom plates.
  The bias resistors stand at the right edge and XCvm over the NMOS row.
- ck leaves on Metal4 at x = 31 um to a Metal3 stub on the top edge, ckb on Metal3 to the bottom
  edge. vss and vdd are Metal2 pins on the left edge.

Only ports, supplies, code lines and the decode outputs run further than one block.

## Schematic changes

Each finger extracts as a device, so the tails take 8 um fingers (ng=4 and ng=8, 12 devices
against 24), the pairs two fingers each, XMbp one 8 um finger like the tails and XMbn one finger.
Sizes are unchanged and the loads keep their fingers.

## Figures

Extracted wiring (C lines summed per node, `signoff run signoff/bit_clock.toml --only
drc,lvs,pex`):

| node | fF | node | fF | node | fF |
| --- | --- | --- | --- | --- | --- |
| ap | 11.1 | pb | 18.4 | ip | 1.0 |
| am | 10.9 | vm | 8.1 | an | 0.8 |
| cp | 12.0 | xp | 11.0 | vbn | 2.8 |
| cm | 12.8 | xm | 11.0 | k0 to k4 | 2.7 to 10.2 |
| ck | 19.5 | ckb | 16.8 | all wiring | 200.7 |

The first drawing had about 50 fF on each of ap, am, cp and cm, 554 fF in all, 128 devices and
5,321 um2. ck and ckb carry 9.4 fF between them, where their tracks run side by side between
the conversion rows. pb carries 25 aF to the code lines and decode outputs together, and vm, xp and xm
carry none, so a code change no longer reaches the tail bias or the trip-point reference.

Deskew bench, `signoff sim signoff/slice.toml deskew --corner C`, extracted layout, against the
schematic (`--schematic`, which also takes the sampler's schematic). The window is the aperture
from code 2 to code 29, D_clk(0) the bench's delay at code 0 (its delay_table.txt).

| figure | typical | slow | fast | schematic typical | schematic slow | schematic fast |
| --- | --- | --- | --- | --- | --- | --- |
| range_ps | 195.7 | 211.7 | 173.9 | 209.5 | 237.8 | 181.2 |
| max_step_ps | 8.22 | 8.62 | 7.11 | 8.58 | 9.72 | 7.20 |
| min_step_ps | 3.33 | 4.22 | 2.11 | 1.71 | 1.09 | 0.40 |
| duty_worst_pct | 49.78 | 50.44 | 50.29 | 46.18 | 44.02 | 47.00 |
| window, code 2 to 29 (ps) | 170.1 | 185.4 | 150.7 | 181.7 | 207.7 | 156.8 |
| D_clk(0) (ps) | 189.0 | 253.6 | 147.0 | 154.7 | 208.0 | 123.0 |

The first drawing read a range of 176 ps at slow, a window of 153.5, 158.5 and 139.6 ps at
typical, slow and fast, and D_clk(0) about 240 ps above the schematic's. This drawing puts
D_clk(0) 24 to 46 ps above it. The duty stays inside 47 to 53 % at every corner with the replica
at wp 5.5 um, so the replica is unchanged. The schematic reads the duty low, since the replica
was resized for the drawn edges of the first drawing.

Other runs on this drawing: the deskew step at slow and -20 C (`--corner slow --at temp=-20`)
reads 9.29 ps at most, bit_range (`signoff sim signoff/bit_clock.toml bit_range --corner C`)
182.9, 199.3 and 164.5 ps at typical, slow and fast, and deskew_decode at typical 0 errors.
With the decode fault (tests/faults) applied to both the schematic and the drawing, LVS still
matches and deskew_decode at typical reads 8 errors.

## DRC and LVS on the way

- pSD.b: PMOS of 1 and 2 um width at 1.4 um pitch left their implants 0.23 um apart with a notch.
  One pSD box now covers each PMOS row.
- M2.b: a 0.2 um wire that entered a 0.3 um via landing left a 0.05 um notch. Wires are 0.3 um.
- M2.d, M3.d, M4.d: the middle landings of a via stack (0.3 by 0.3 um) are under the 0.144 um2
  minimum. They are 0.3 by 0.5 um.
- Gat.b, and an open s0 in LVS: the 0.24 um LSB load is a dog-bone whose finger reaches only 0.15
  um below the active, not 0.18, and the gate bar stopped 0.01 um short of it. The bar now runs
  up to 0.10 um below the active.
- LVS, pb split from XCpb's top plate: the TopMetal1 strap was drawn at the pad's x only and never
  reached a plate beside the pad. The strap now spans from the plate to the pad.
- LVS, pair widths half the schematic's: the PCell's w is the total width, not a finger's.
- The cell's corner came to (-0.05, -0.03): the p+ ring's pSD reaches 0.03 um beyond its active,
  and wires from the left edge ran past their end point by half their width. The p+ rings start
  at 0.03 um and the edge wires at 0.15 um.

## The spine tap stand-in

bit_clkbuf_front was refitted to this extraction by its own method (its comment gives the
table). With the lighter wiring the fit could not be reached while the front's transistors kept
the kit's default pre_layout=1, which adds its own estimate of the layout's parasitics. The
front's five transistors and bias alone read 14.9 fF at 0.8 GHz with almost no output load,
against 11.6 fF for the whole extracted cell. The input stage and bias as the extraction lists
them, with no wiring and no load, read 10.8 fF with pre_layout=0 and 16.2 fF with the default.
The front's transistors now take pre_layout=0, as the extraction does.

The spine bench against spine_front (`signoff sim signoff/slice.toml spine` and `spine_front`,
`--corner typical -j 1`) then reads as below. Both ran on this drawing before its vdd pin moved
to the left edge, which changes no signal node's wiring by more than 0.1 fF.

| figure | spine | spine_front |
| --- | --- | --- |
| tap_1_ps | 59.195 | 59.102 |
| tap_16_ps | 69.735 | 69.875 |
| dclk_tap8_ps | 264.414 | 264.643 |
| dclk_tap16_ps | 271.742 | 271.953 |
| duty_ck_pct | 50.274 | 50.289 |
| duty_ckb_pct | 49.742 | 49.727 |

The front holds every tap arrival and D_clk at taps 8 and 16 within 0.23 ps and the duty within
0.02 %, inside the 1 ps and 0.3 % that the cheaper load must hold.

bit_load stands for the samplers' and rx_deser's clock pins, which this drawing does not change,
so its 31 fF were not refitted. Its fit was made in the spine bench against taps with whole bits,
and bit_clkbuf's own ck wiring is in the extraction at every tap alike.
