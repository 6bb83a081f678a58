# rx_sampler drawn by hand

The sampler is now drawn by layout/rx_sampler.py, which places every PCell and draws every wire
at coordinates chosen for this circuit. The cell is 56.29 by 35.10 um (1,976 um2), with its
origin at the lower-left corner of the NMOS ring and the ck pin on Metal3 at x = 31.0 on the
bottom edge.

## Placement

From the bottom up:

- NMOS ring: the latch tail (XMlt, two 4 um fingers) on the axis, its gate landed from below
  so that ck comes straight up from the pin. Above it the cross pair as na nb nb na (one 3 um
  finger each), whose sources meet the latch tail's drains on one Metal1 bar. The two nb gates
  share one poly bar and the two nb drains one Metal1 bar, so oa and ob each leave the pair
  twice. On either side, outward from the axis: the reset device, the keeper, the SR latch's
  inverter and pull-down, and on the right the ckb inverter's NMOS. The select NMOS are on the
  left.
- Latch channel: eight Metal3 tracks, from the bottom ob, sa and sb, q, xa, ckb, qb, xb, oa, at
  11.5, 12.2, 12.75, 13.3, 13.85, 14.4, 14.95 and 15.6 um. Each latch node has an outer track
  and one neighbour that overlaps it little: sa and sb lie clear of ob's span except for its
  last 0.3 um, and xb runs beside oa for 2.9 um. The code lines t0 to t5 and the select nets
  use the same tracks left of the latch. NMOS terminals come up on Metal2 and PMOS terminals
  down on Metal4, except oa's PMOS terminals, which reach the top track on Metal3. The edges
  of the NMOS and PMOS rings that face the channel are 0.3 um bands on the side away from the
  tracks.
- PMOS ring: the input pair as A B B A (one 5 um finger each) on the axis, gates out on Metal5
  to inp and inn at the right edge. Outward from the pair on the left: the restore device, the
  load, a free column that takes xa up to the trim legs, the keeper, XMqb1 and the sa inverter.
  On the right: the restore device, the load, the xb column, XMq1 and the sb inverter, the
  keeper, the tail device and the ckb inverter's PMOS. The restore device's drain meets the
  load's on Metal1, and the two SR latch devices on one latch node share a poly bar, so each
  latch node comes down from this row three times. The tail device joins the pair's tail bar
  on Metal2. The select PMOS are on the left.
- Trim ring, sharing an edge with the PMOS ring: the legs in one row, xa's left of the axis
  and xb's right of it, largest bits outermost. Sources go down to one tail bar, which a
  Metal2 link joins to the pair's tail bar. Drains go up to one Metal1 bar a side.
- Trim channel: sela0 to sela5, selb0 to selb5 and vss on Metal3, reached by Metal4 from each
  select inverter. vss comes up the left edge on Metal4 for the fixed leg and the tail gate.

## Trim legs

65 legs of 0.15 um would extract as 65 devices, so each bit had to be drawn with fewer
devices. We measured the choices on the schematic first (sampler bench, characterise=1,
schematic):

| legs | corner | lsb_mv | trim_low_mv | trim_high_mv |
| --- | --- | --- | --- | --- |
| 0.15 um legs, m = 1 to 32 (before) | typical / slow / fast | 1.87 / 1.55 / 2.49 | -45.7 / -38.7 / -59.8 | 62.1 / 52.7 / 80.9 |
| one device of the summed width a bit | typical / slow / fast | 0.07 / 0.30 / -0.32 | -38.7 / -38.7 / -41.0 | 45.7 / 48.0 / 48.0 |
| bits 0 and 1 as 0.15 and 0.3 um, bits 2 to 5 as 1 to 8 units of 0.6 um | typical / slow / fast | 1.55 / 1.63 / 1.87 | -41.0 / -41.0 / -45.7 | 52.7 / 52.7 / 57.4 |

A narrow leg carries more current for its width, so a 4.8 um bit 5 was weaker than bits 0 to 4
together and the step from code 31 to 32 fell to nothing (negative at fast). With 0.6 um units
bits 2 to 5 stay in ratio, the mid-scale step stays positive and the range still covers the
offset spread. The legs extract as 36 devices, and the cell as 93 (at most 96).

## Figures

Wiring is the sum of the C lines at each node of the extraction (`signoff run
signoff/bit_clock.toml --only drc,lvs,pex`). DRC is clean and LVS matches.

| node | budget, fF | first drawing, fF | first hand drawing, fF | this drawing, fF |
| --- | --- | --- | --- | --- |
| xa | 15 | 60 | 14.45 | 14.05 |
| xb | 15 | 63 | 13.71 | 13.44 |
| tail | 25 | 131 | 17.04 | 17.39 |
| oa | 10 | 28.2 | 13.22 | 9.75 |
| ob | 10 | 28.6 | 14.09 | 9.73 |
| sa, sb | | | 4.09, 4.85 | 3.16, 3.34 |
| q, qb | | | 10.01, 10.65 | 11.44, 11.03 |
| ck, ckb | | | 4.62, 6.80 | 4.04, 8.15 |
| inp, inn | | | 4.97, 4.67 | 4.89, 4.70 |
| extracted devices | 96 | 207 | 93 | 93 |
| area, um2 | 2,500 | 5,556 | 2,024 | 1,976 |

The capacitance between oa and ob is 1.19 fF, down from 2.83 fF. The wiring bench (`signoff sim
signoff/bit_clock.toml wiring --corner typical`) reads the same figures and meets every row,
sampler_latch_wiring at 9.75 fF. The first drawing's figures are the same bench's reading of
its extraction. With the trim legs at 0.4 um (doc/notes/rx_sampler-trim-range.md) xa, xb and
tail read 14.06, 13.45 and 17.40 fF and the cell is 1,972 um2.

Sampler bench with characterise=1, no mismatch (`--samples 0`):

| figure | corner | schematic as drawn | this drawing | previous drawing | first drawing |
| --- | --- | --- | --- | --- | --- |
| decision_ps | typical | 157.05 | 195.70 | 219.85 | |
| decision_ps | slow | 225.52 | 283.82 | 315.15 | 491.6 |
| decision_ps | fast | 114.18 | 140.79 | 155.67 | 268.9 |
| lsb_mv | typical / slow / fast | 1.55 / 1.63 / 1.87 | 1.40 / 1.55 / 1.79 | 1.55 / 1.48 / 1.63 | |
| trim_low_mv | typical / slow / fast | -41.0 / -41.0 / -45.7 | -45.7 / -45.7 / -50.4 | -38.7 / -38.7 / -43.4 | |
| trim_high_mv | typical / slow / fast | 52.7 / 55.1 / 57.4 | 48.0 / 48.0 / 52.7 | 59.8 / 59.8 / 64.5 | |
| ck_cap_ff | typical / slow / fast | 27.85 / 22.59 / 29.72 | 28.06 / 22.98 / 29.60 | 29.02 / 23.42 / 30.61 | |

The extraction now decides 24.6 % later than the schematic at typical, 25.9 % at slow and
23.3 % at fast. The architecture allows 25 % (Views and order of work), so the slow corner is
still 2 ps over. The schematic before the trim-leg changes above read 157.03, 223.78 and
113.86 ps on the same bench. The extraction is trimmed to code 35 at every corner, against 29
on the previous drawing, so the systematic offset has changed sign and is about 4 mV.

Offset rows on this drawing (sampler bench, typical): over 20 samples the worst residual offset
after trim is 0.78 mV, within 10 mV. At code 32 over 32 samples the offset is -6.2 mV on average
with a sigma of 16.3 mV, against 4.3 and 13.6 mV on the previous drawing. Its extraction lists
the devices in another order, so the same seed need not draw the same mismatch for the same
device, and we have not separated that from the drawing's own effect.

On the previous drawing the worst residual offset was 0.78 mV at typical, 0.78 mV at slow and
1.09 mV at fast. The same 32 samples at code 32 give 15.4 mV on the schematic as drawn and
19.2 mV on the schematic with m-multiplied 0.15 um legs, so the 8.3 mV quoted for the
schematic does not come from this bench and seed. A leg group written with m takes one
mismatch sample for all its legs, while the extraction samples every leg.

## Where the decision time goes

We removed the C lines of some nodes from the extracted deck of the sampler bench at slow and
ran it again (scratch runs):

| wiring left out | decision_ps at slow |
| --- | --- |
| none | 315.1 |
| xa, xb, tail | 302.1 |
| sa, sb | 297.8 |
| the 2.8 fF between oa and ob only | 288.7 |
| q, qb | 275.2 |
| q, qb, sa, sb | 255.8 |
| oa, ob | 227.2 |

The latch nodes and the SR latch's nets set the decision time, not the pre-amp's, and the
capacitance between oa and ob counts about twice. Most of it is in the stubs that cross the
latch channel side by side (the restore devices' gate and drain, the cross pair's stubs), and
most of q's and qb's is in their tracks across both wings. We tried joining the cross pair's
last two gates on Metal3 so that no oa stub runs beside an ob stub, with the channel moved
1 um clear of both rings: oa rose by 0.4 fF and q by 0.7 fF, so that drawing was not kept. The
next step proposed then was an SR latch placed as one block beside the latch, so that q and qb
stay short, and fewer tracks between the two rows.

## Latch nodes within 10 fF

We kept the floorplan and redrew the latch channel and the SR latch devices around it. Each
change was measured on the extraction (`signoff run signoff/bit_clock.toml --only
drc,lvs,pex`):

| change | oa, fF | ob, fF |
| --- | --- | --- |
| previous drawing | 13.22 | 14.09 |
| restore and load drains on Metal1, SR latch gates on one poly bar a side | 11.96 | 12.57 |
| nb drains on one Metal1 bar | 11.62 | 12.08 |
| tracks at 0.55 um pitch, PMOS rows 1.05 um lower | 11.72 | 12.07 |
| nb gates on one poly bar | 11.50 | 11.91 |
| oa and ob on the outer tracks, sa and sb beside ob, xb beside oa | 10.55 | 10.87 |
| each shared SR latch gate taken out at the contact nearer the axis | 10.52 | 10.51 |
| ring edges toward the channel as 0.3 um bands | 10.31 | 10.37 |
| 0.7 um beside the oa and ob tracks, 0.5 um between the others | 10.19 | 10.21 |
| oa's PMOS terminals on Metal3 to the top track | 9.66 | 10.20 |
| tail device moved out past the sb inverter | 9.66 | 10.05 |
| keeper moved out past the sb inverter, which ends ob's track 1.2 um sooner | 9.66 | 9.70 |
| 0.55 um between the middle tracks, PMOS rows 0.2 um higher | 9.75 | 9.73 |

Most of a latch node's wiring was its neighbours on the channel, not its own length. Going from
0.7 to 0.45 um pitch changed oa by less than 0.2 fF, and a channel 1.3 um taller added 0.7 fF,
but a neighbour track that runs the node's whole span adds 1 to 2 fF. When q and qb were
adjacent, the capacitance between them was 6 fF. They are three tracks apart now, with 2.3 fF
between them. sa and sb, and the capacitance between oa and ob, also fell, while q and qb rose by
1.4 and 0.4 fF, because they now lie in the middle of the channel beside xa and ckb. A layout
that takes q and qb out of the channel would be the next step. Moving q and qb to the outer
tracks beyond the last latch device cut the capacitance between them by only 0.26 fF and added
as much to vss, so it was not kept.

## Reset devices

With about 14 fF on xa and xb we tried the reset devices at 1.2 um. The sampler bench at slow
then found no falling or rising edge of q in its decision-time run, because the sampler kept
its previous decision. They stay at 2.4 um, and the ckb inverter at 3 um over 1.5 um.

## DRC and LVS on the way

- The PCell's w is the total width, so a two-finger device is w / ng tall. The loads were
  first placed as if 6 um tall, ran into the ring, and LVS counted 42 PMOS against 40.
- pSD.b (0.31 um): each PCell's pSD reaches 0.18 um beyond its active, which left slivers
  between devices 0.4 to 0.5 um apart. One pSD box now covers each PMOS row.
- M2.d and M3.d (0.144 um2): a 0.3 um square landing inside a via stack is only 0.09 um2.
  Intermediate landings are 0.3 by 0.5 um, and so is the Metal4 landing under each input gate.
- M3.b: two landings on one track 0.085 um apart leave a notch. Where a stub ends on a track,
  only the cut is drawn, because the two 0.2 um wires already enclose it.
- LVS shorted xa, xb and selb0: the Metal4 from the latch channel landed on the legs' drain bar
  with its Metal2 landing on a leg's gate stub. It now steps across on Metal4 to the nearest
  drain strip and lands there.
- M1.b: the side drain bar and a short leg's own drain bar were 0.01 um apart. They overlap
  now.
- M1.e: with the NMOS ring's top edge 0.2 um lower, the edge was 0.21 um from the latch row's
  drain bars over more than 1 um, where 0.22 um is needed. The ring edge stays at 11.0 um and is
  drawn as a band instead.
- LVS shorted q and qb into the SR latch when ob's PMOS terminals came down on Metal2: across
  the channel they met the NMOS terminals' Metal2 stubs (M2.b at three places). Terminals that
  cross the channel from the PMOS row stay on Metal4.
