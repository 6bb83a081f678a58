# rx_sampler: slow decision of the single-stage StrongARM

## What failed

The first pass was a PMOS-input StrongARM and decided a 5 mV input in 402 ps at typical and 575 ps
at slow, against 150 ps. The pair charged xa and xb up to the tail within about 30 ps and then sat
in triode, so it passed only about a millivolt forward. The outputs rose to about 0.55 V, where both
halves of the latch are weak and regeneration took about 33 ps per e-fold. The ck inverter, the tail
turn-on, the output buffers and the SR latch added roughly 150 ps of dead time on top.

## Fix

We split the sampler into an integrating pre-amp and an NMOS latch, each started by its own clock
phase.

- The pre-amp tail is never switched off. During reset its current flows to vss through the xa and
  xb reset devices, which hold both nodes near 0.2 V. When ckb falls, integration starts at once
  with no tail node to charge.
- The latch tail switches on ck, one inverter ahead of the pre-amp. The outputs are held high by
  PMOS devices gated by xa and xb, and the side whose pre-amp node rises faster lets go first. The
  latch starts to regenerate while its outputs are still high and its NMOS gates have strong drive.
- The SR latch is driven directly. Each output is pulled up by the falling latch node and pulled
  down through one inverter, with weak keepers, so the second NAND delay is gone.

Two intermediate versions failed on the way and are worth knowing about. A StrongARM second stage
with xa and xb on series NMOS input devices stalled with both outputs near 0.6 V, because the input
devices sat in saturation under the cross pair and degenerated it. The NAND SR latch fought its own
pull-up while the winning output dipped to about 0.75 V, which cost about 60 ps on the falling q.

The always-on tail costs static current during reset. The sampler draws about 470 uA from vdd at
typical, which is about 0.7 pJ a decision against 0.2 pJ a bit in the energy budget.
