# tx_clkgen: Q late on its rising edge

cf's I-to-Q step (cf with qsel = 1 against cf with qsel = 0) read 320.4 ps at typical, 325.9 at
slow and 318.2 at fast (tx_clocks with tx_lane and tx_clock as loads, schematic), against
312.5 ± 5 ps.

## Cause

We probed the block's inner edges at typical with lumped loads (schematic), which reproduce
the 320.4 ps. The two clock buffers matched to 0.01 ps. The latch delays from the buffered
clock to the output did not:

| edge | I latch, ps | Q latch, ps |
| --- | --- | --- |
| rising | 102.3 | 106.3 |
| falling | 102.2 | 95.6 |

So I to Q was 316.2 ps on rising edges and 305.8 ps on falling edges at the latch outputs, and
the output path added another 4 ps on the rising edge.

The ring has to invert once, and its wiring does it inside the Q latch. The I latch's NOR half
is fed from the Q latch's NOR output and its NAND half from the NAND output, but the Q latch's
NOR half is fed from the I latch's NAND output and its NAND half from the NOR output. When a
latch opens, its input gate must sink or source the charge of sa or sb, and the two output
gates were not equally strong. The NAND's stacked pull-down (2u on 2u, about 1u) was weaker
than the NOR's 1.5u pull-down, and the NOR's stacked pull-up (3u on 3u, about 1.5u) was weaker
than the NAND's 2.2u pull-up. Q's rise draws on both weak devices and Q's fall on both strong
ones, which the table shows.

## Fix

Each latch output gate now has about the same drive in both directions, near a 1.5u device
either way. The NOR keeps its 1.5u pull-down, and its pull-up stack went from 3u to 2.8u. The
NAND's pull-down stack went from 2u to 2.8u and its pull-up from 2.2u to 1.5u.

The first try kept the NAND's 2.2u pull-up and widened the NOR's pull-up stack to match it.
That centred the rising step but raised ci's duty to 51.0 % and moved its crossing with cib to
53 % of vdd. With 1.5u pull-ups and 3u stacks the rising step stayed centred, but a stack of
two 3u devices is a little stronger than one 1.5u device, and the error moved to the falling
edge (318.6 ps at slow). The stacks at 2.8u split it between the two edges.

## Attempts

Probe runs, two instances (qsel = 0 and 1) with lumped loads, typical, schematic:

| attempt | latch I to Q, rising / falling, ps | cf I to Q, rising, ps | ci duty, % | ci crossing, % of vdd |
| --- | --- | --- | --- | --- |
| before | 316.2 / 305.8 | 320.4 | 49.45 | 52.5 |
| keepers fed from the other half (the reset fix, alone) | 314.8 / 308.4 | 318.4 | | |
| 2.2u pull-ups, 4.4u and 3u stacks | 311.6 / 314.3 | 312.7 | 50.96 | 53.2 |
| 1.5u pull-up, 3u stacks | 310.7 / 314.9 | 313.0 | 50.56 | 50.0 |
| 1.5u pull-up, 2.7u stacks | 311.6 / 313.1 | 314.6 | 50.03 | 49.3 |

cf's step with tx_lane and tx_clock as loads, as in the first measurement (a copy of
iq_spacing with the 50 % duty pair only, schematic), rising / falling edge in ps:

| attempt | typical | slow | fast |
| --- | --- | --- | --- |
| 2.2u pull-ups, 4.4u and 3u stacks | 312.50 / 315.57 | 312.80 / 317.08 | 312.66 / 314.88 |
| 1.5u pull-up, 3u stacks | 312.99 / 316.16 | 313.43 / 318.56 | 313.01 / 315.30 |
| 1.5u pull-up, 2.7u stacks | | 316.74 / 314.51 | |
| 1.5u pull-up, 2.8u stacks (kept) | 314.03 / 314.89 | 315.53 / 315.97 | 313.71 / 314.44 |

The kept sizing holds both edges within 312.5 ± 5 ps at every corner, with 1.5 ps of margin
left at slow.
The 49.2 % and 50.8 % duty cases of iq_spacing were not rerun after the change.
