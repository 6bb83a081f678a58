# bit_clkbuf: deskew carry with slow devices at -20 C

## What was seen

On the deskew bench (schematic) with slow devices at 1.14 V and -20 C, the step from code 23 to
24 read 15.06 ps against the specification's 10 ps (row deskew_step_cold). Segment 3, the second
thermometer segment on stage B, switches in there while stage A's seven binary LSBs switch out.
At fast the same carry was the smallest step of the sweep (4.70 ps). The step out of code 0 read
10.73 ps at slow and -20 C, so the LSB was over the limit as well.

## Cause

We held the code fixed in a short transient of our own (the bench's spine source, samplers and
deser load, ninth cycle after start, schematic, kept out of the repository) and split the carry
into the crossings of each stage:

| piece of the 23 to 24 step | slow, -20 C (ps) | fast (ps) |
| --- | --- | --- |
| stage A output (ap, am) | -35.0 | -31.9 |
| stage B output (cp, cm) | +38.3 | +35.3 |
| coupled inverter to ck | +9.6 | +2.2 |
| ck, total | +13.0 | +5.6 |

Stage B's own delay grows by 1.10 times what stage A's loses at slow and -20 C and by 1.11 times
at fast, so its delay per femtofarad follows stage A's, and giving stage B the swing and current
density of stage A would not have helped. The difference is in the coupled inverter. With slow
devices at -20 C it is biased close to threshold at its trip point, and ck's 20 to 80 % rise
takes 178 ps at code 0 and 290 ps at code 31, against 85 and 168 ps at fast. Load on cp slows
the edge into that inverter, and for the same load the inverter adds about four times more delay
at slow and -20 C than at fast. The binary loads that leave at the carry sit on stage A, and
stage B sharpens their edge before it reaches the inverter. The first segment on cp (carry into
code 16) shows the same effect, but stage B was lighter there and the step read only 9.5 ps
against 8.2 to 9.3 ps around it. As the bench reads it, the sampler's offset from ck to its
aperture also rose by 3.1 ps at code 24 at slow and -20 C and fell by 0.9 ps at fast.

## Attempts

Every attempt ran the deskew bench at slow with `--at temp=-20` and at fast with `--at vdd=1.26
--at temp=-20`. The window is tau(29) - tau(2) at the aperture.

| run | change | slow, -20 C: largest step (ps) | fast: range, window, smallest step (ps) |
| --- | --- | --- | --- |
| base | as committed | 15.06 (code 24) | 191.2, 165.0, 4.70 |
| a2 | segment 3 split, 1.7 um on ap and am and 0.7 um on cp and cm; LSB 9 % and the other loads 1 to 3 % narrower | 13.24 (code 24) | 184.2, 160.6, 4.94 |
| a3 | all loads trimmed further for the step out of code 0 | 9.77 (code 4), carries 7.0 and 6.4 | not run |
| a4 | segments 2 and 3 widened back by 3 to 5 % | 12.11 (code 24) | 179.4, 156.3, 4.67 |
| a5 | segment 1 moved to cp and cm, segment 2 to ap and am | 13.64 (code 8) | 179.8, 156.6, 2.80 |
| a6 | a4's arrangement, loads resized | 10.23 (code 24) | 177.8, 154.6, 4.66 |
| a7 | segment 3 1.6 % narrower than in a6 | 9.78 (code 1) | 177.2, 153.9, 4.67 |

- The split in a2 cut the corner spread of the carry into code 24 from about 0.9 LSB (1.67 LSB
  at slow and -20 C, 0.76 LSB at fast) to about 0.2 LSB. Moving all of segment 3 onto stage A
  would remove the spread too, but the binary loads lose worth when stage A carries two
  segments, which cost about 7 ps of range at fast in the fixed-code transient.
- a5 was meant to load stage B early, since a loaded stage B raises the LSB's worth at fast and
  lowers it at slow and -20 C. A segment on cp with stage A unloaded turned out to be worth 1.65
  times more at slow and -20 C than at fast, against 1.44 times for the binary loads, so the
  carry into code 8 read 13.6 ps there and 2.8 ps at fast. Not adopted.
- The bench finds the aperture in cells of 2.7 ps, so each bisected offset carries up to 1.4 ps
  of rounding, and the steps into codes 16 and 24 can read up to 2.7 ps off. Between a6 and a7
  the offset step at code 24 read +1.6 and then -1.0 ps for a 1.6 % change in segment 3. We
  therefore keep every carry at 7.5 to 9 ps at ck, where either reading stays under 10 ps.

## What changed

- Segment 3 is split, 1.545 um (ng=2) on ap and am and 0.643 um on cp and cm.
- The LSB is 0.2425 um, 9 % narrower than half the 2 LSB load (0.531 um), because the step out
  of code 0 sees the lightest load and sets the largest step at slow and -20 C.
- The 4 LSB load is 1.0625 um, segment 1 2.13 um and segment 2 2.34 um.
- The input stage, stage B's pair and current, the CMOS conversion and the output drive are as
  before.

Stage A now carries five loads, so its outputs see more off-state capacitance at code 0. An ac
run at typical (1 GHz, bias cell, stage A's loads and stage B with its loads, ap and am driven
differentially) gives 24.8 to 23.1 fF per output between 0.2 and 0.4 V, against 22.8 to 21.1 fF
before. bit_clkbuf_front still stands for them with 21.5 fF. The input capacitance that the
spine sees at 0.8 GHz is 13.9 fF at code 0 as before and 12.4 fF at code 31 (12.9 fF before).

## Result

Deskew bench, schematic, a7 loads (each row run with `signoff sim signoff/slice.toml deskew`, or
`signoff/crossed.toml` for fast_hot_low, at the corner and `--at` values shown):

| corner | range (ps) | largest step (ps) | smallest step (ps) | duty, worst (%) | window (ps) | aperture at code 0 (ps) |
| --- | --- | --- | --- | --- | --- | --- |
| typical, 1.2 V, 27 C | 206.3 (218.6) | 7.81 (7.97) | 5.64 (6.42) | 50.80 (50.86) | 179.2 (about 190) | 160.8 (164.4) |
| slow, 1.14 V, 105 C | 224.4 (241.8) | 8.83 (9.53) | 5.52 (6.68) | 51.20 (51.41) | 195.2 (about 210) | 220.8 (221.9) |
| fast, 1.26 V, -20 C | 177.2 (191.2) | 6.94 (6.96) | 4.67 (4.70) | 50.90 (51.06) | 153.9 (165.0) | 116.4 (116.9) |
| slow, 1.14 V, -20 C | 259.8 (279.1) | 9.78 (15.06) | 6.67 (7.55) | 51.43 (51.44) | 225.4 (243.5) | 248.4 (250.0) |
| fast_hot_low, 1.14 V, 105 C | 176.0 (189.2) | 6.92 (7.2) | 4.77 (5.4) | 51.54 (51.7) | 152.6 | 124.6 |

Figures in parentheses are the committed buffer on the same bench. We reran it at fast and at
slow with -20 C. For typical and slow they come from the note on the aperture table, for
fast_hot_low from the corners note, and the windows from the figures the coarse phase was
planned on. deskew_decode reads 0 gates at typical. Every deskew row is met at the three locked
corners, and deskew_step_cold is met.

The range costs 5 to 7 % at every corner, because the LSB and with it every segment had to
shrink for the step out of code 0. The usable window at fast is 153.9 ps, short of the 160 ps
that the coarse phase needs, and typical gives 179.2 ps against 180 ps. Getting both back with
the step out of code 0 under 10 ps at slow and -20 C needs the coupled inverter to depend less
on its input edge when cold.
