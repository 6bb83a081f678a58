# Model: cost of the block simulations

The model runs its block simulations at every corner before the lane deck, and together they are
meant to stay near 8 CPU-minutes a corner. Two of them started far above that.

## What failed

- The first pulse deck ran 94 ns at a 2 ps print step, with the two neighbours pulsed in the same
  transient as the victim's isolated bits. It took 618 CPU-seconds at typical (schematic, run by
  hand with the corner's header). The print step bounds ngspice's time step, and the neighbour
  windows lengthened the run by a quarter.
- The sign-off deskew bench (benches/deskew.sp) holds each of the 32 codes for ten clock cycles
  in one 401 ns transient, then bisects the aperture at three codes. Run through the corner's
  header for the model, it had used about 6 CPU-minutes at typical when we stopped it.

## Fix

- The pulse deck now prints at 10 ps. The isolated bits that sit at the same place in both runs
  (odd 1, even 0, odd 0) agree with the 2 ps run within 0.5 mV in every cursor.
  The neighbours' coupling comes from two ac runs of the same deck (20 MHz to 40 GHz), and the
  model turns it into a time response by inverse transform, since the trace, pads and
  terminations are linear at these swings. The ac response of one neighbour bit agrees with
  the transient one of the first deck within 0.3 mV at its peaks (2.4 to 2.9 mV at typical).
- The model had its own deskew deck (model/decks/deskew.sp). It held each code for five
  cycles instead of ten and reads the last. A first version held three cycles and read 4.6 ps
  short of the sign-off bench at code 16 and 5.4 ps short at code 24 (typical). The first cycle
  after those major carries is about 30 ps off, and the error fades over a few nanoseconds, as
  the 1 ns bias time constant of the coupled inverters would make it. With five cycles the
  shortfall there is 2.3 and 2.4 ps, and within 1 ps at the other codes we compared (0, 15, 23,
  25). The deck bisects the aperture at codes 0 and 31 only, to about 1.3 ps, and takes the
  offset from ck's crossing to the aperture as linear in code in between, as the sign-off bench
  does between its three codes.

In the lane bench's run at typical (schematic) the four block runs took 188 CPU-seconds (pulse),
85 (spine), 215 (deskew) and 17 (sampler bench), 8.4 CPU-minutes in all, on a machine that was
running other simulations at the time. At slow the model's own run took 178, 100, 216 and 16.

The short deskew deck later proved up to 6.5 ps off the bench at slow after the carry into code 24
(doc/notes/deskew-run-time.md). Once the bench's own aperture search got cheaper, the model's
deck copied the bench's sweep and search, and then gave way to the bench itself: the model runs
benches/deskew.sp, about 4 CPU-minutes a corner.
