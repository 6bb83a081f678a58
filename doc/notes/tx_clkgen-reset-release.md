# tx_clkgen: reset released at any phase of ck

rstb now passes through a two-flop synchroniser clocked on the falling edge of ck. It is still
asserted at once, and it is released at the second falling edge of ck after it rises. Every
latch and flop of the block then leaves reset while the I latch is closed, so I, Q, c4 and c8
start the same way whatever the phase of the incoming rstb.

The tx_clocks bench checks this. It releases rstb at eight phases spread over one ck period
(rstb through 200 ohm, 50 ps edge, qsel = 1, each output loaded with the charge that tx_lane
and tx_clock draw), and for each release it checks that cf (Q) first rises between a quarter
and three quarters of a ck period after ci's first rise, that c4 starts on ci's first rise and
c8 on its second. A release that misses any of these counts once in `order_errors`.

## What failed

The block had no synchroniser, and the benches released rstb inside ck's high phase. The first
run of the eight-phase bench on the old block (tx_clocks, typical, schematic) gave:

| release, degrees of ck | ci first high, ps | cf after ci, first edges, ps | c4 and c8 |
| --- | --- | --- | --- |
| 35 | 597 | 304 | ci rises 1 and 2 |
| 80 | 537 | 246 | ci rises 1 and 2 |
| 125 | 447 | 171 | ci rises 1 and 2 |
| 170 | ci never rose in 5.4 ns | cf rose once | c8 rose, c4 never |
| 215 to 350 | 618 | 325 | ci rises 1 and 2 |

A release inside the high phase lets I rise at once, so the first I phase is short and Q
follows it early. A release just before ck falls (170 degrees) cuts the first I phase as the
latch closes, and the block stopped: iphase and iphasen both sat at 0, qphase and qphasen
both at 1, and ci and cib both at 0.07 V, with ck still running.

## Cause

Each latch and each flop slave held q and qn in two separate halves, each with its own keeper
inverter. Nothing tied the halves together, so q = qn was a stable state as well. The runt at
170 degrees left the two halves of the I latch equal, and from there every clock phase passes
the same state round the ring: the Q latch copies I and I equal, the I latch copies Q and Q
equal, and the outputs never change.

## Fix

- The keeper of each half now takes the other half's output (sa is held from qn, sb from q)
  instead of its own inverted output. A latch or flop with q = qn is no longer stable, and the
  four keeper inverters of each latch and flop are gone.
- The synchroniser (two tx_clkgen_dff clocked by ckbbuf, d tied high) gives the internal
  rstbs and rsts from the second flop's q and qn. Both flops load ckbuf and ckbbuf with their
  clock pins.

After the fix all eight releases give the same edges to within 0.01 ps at every corner
(tx_clocks, schematic, with the latch drive of `tx_clkgen-iq-offset.md`):

| figure | typical | slow | fast |
| --- | --- | --- | --- |
| order_errors | 0 | 0 | 0 |
| ci first high phase, shortest, ps | 627.5 | 631.7 | 626.8 |
| cf after ci, first edges, ps | 318.2 | 322.2 | 317.1 |
| I/Q spacing, settled, ps | 311.84 | 311.80 | 312.26 |
| c4 after its ci rise, ps | 206 | 289 | 150 |
| c8 after its ci rise, ps | 238 | 337 | 172 |
| rstb to first c8 rise, ns | 3.43 | 3.69 | 3.25 |
| ci duty, % | 50.22 | 50.42 | 50.16 |
| ci crossing with cib, % of vdd | 49.6 | 49.8 | 49.5 |
| CPU time of the bench, minutes | 2.5 | 2.4 | 2.9 |

The I/Q spacing here is cf with qsel = 1 against ci, less the ci-to-cf skew of a run with
qsel = 0 (6.2, 8.6 and 4.8 ps). The loads are lumped, so the spacing with the real blocks
attached is taken from iq_spacing (see `tx_clkgen-iq-offset.md`).

## Run time of the bench

The bench runs nine transients from the operating point, one with qsel = 0 for the ci-to-cf
skew and one for each release. Their steps are now:

- ck starts at 0 and every release falls in ck's first period (0.05 ns plus k/8 of a period).
  Before rstb rises the synchroniser repeats the same state every period, so the edges do not
  depend on how long the clock has run. Releases 0 and 4 at 1.3 ns and at 0.05 ns of running
  clock gave the same figures within 0.003 ps (ngspice by hand, typical).
- Each release run ends 5.1 ns after its release. cf's third rise, the last edge read, comes at
  most 4.96 ns after a release (slow). The qsel = 0 run ends at 5.9 ns, 0.28 ns after ci's
  fourth rise at slow.
- The step limit is 5.5 ps.
- The release is moved by altering rstb's source between runs. A parameter change needs a
  reset, and each reset parses the deck again.
- Plain Newton failed on all nine operating points at every corner before each fell back to
  gmin stepping, so the deck now starts with gmin stepping (`.option noopiter`). Every edge
  time in the log came out the same to the last digit.

The old figures are from the logs of the last whole CI run (4 ps limit, releases from 1.5 ns),
the new ones from `signoff sim signoff/slice.toml tx_clocks --corner C -j 1` on the same cells
(schematic):

| figure | typical, old / new | slow, old / new | fast, old / new |
| --- | --- | --- | --- |
| order_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| I-to-Q error, worst, ps | 0.663 / 0.665 | 0.702 / 0.690 | 0.240 / 0.246 |
| ci first high phase, shortest, ps | 627.516 / 627.522 | 631.700 / 631.695 | 626.748 / 626.735 |
| ci-to-cf skew, ps | 6.223 / 6.210 | 8.647 / 8.636 | 4.782 / 4.795 |
| c8 after its ci rise, ps | 238.143 / 238.239 | 336.702 / 336.811 | 172.284 / 172.361 |
| rstb to first c8 rise, ns | 3.42739 / 3.42753 | 3.69456 / 3.69466 | 3.24632 / 3.24649 |
| CPU seconds | 210 / 85 | 173 / 99 | 172 / 107 |

No printed time moved by more than 0.17 ps, and the eight release lines are the same at every
corner. The old CPU times are ngspice by hand on the CI run's decks, the new ones the signoff
runs. Each run had five to ten other simulations beside it on the machine. Run back to back by
hand at fast, the old deck took 182 CPU-seconds and the new one 107.
