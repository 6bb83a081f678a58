# Spine bench: run time

The spine bench took 34.2 minutes over its three corners in the fresh-clone sign-off run (15.2 at
slow), for 11.6 ns of simulated time. Reading the duty over eight settled cycles (see the note on
the far-tap duty) needs 25.4 ns, so the run had to get cheaper per nanosecond.

The deck holds the TX clock lane, the package, the RX clock front, sixteen whole bit_clkbuf and
three whole bits. Reading every tap's ck needs a real buffer at every tap, so the device count
stays. What we changed:

- The print step was 2 ps. In ngspice the print step also caps the time step, so the run took at
  least 5,800 steps over 11.6 ns. The transient now runs at a 10 ps print step with a 40 ps
  ceiling, and the time step follows the edges.
- Only the nodes that the measurements read are saved.

With a 22.6 ns run at typical (schematic, same cells, bit_clkbuf with three CML stages) a 10 ps
ceiling took 680 CPU-seconds and a 40 ps ceiling 592. The two agreed within 0.4 ps in every tap
arrival and ck crossing and within 0.02 % in duty. The 40 ps run took 2,699 accepted steps
(3,351 with the rejected ones), so the edges, not the ceiling, set the step. About 90
CPU-seconds of that run went to the operating point, where both kinds of gmin stepping fail and
source stepping converges.

The bench as it stands (25.4 ns, 10 ps print step, 40 ps ceiling, bit_clkbuf with two CML
stages, schematic) took, in `signoff sim signoff/slice.toml spine --corner CORNER -j 1`:

| corner | CPU seconds |
| --- | --- |
| typical | 590 |
| slow | 508 |
| fast | stopped at its operating point after 187 |
| fast, tx_clkgen before its reset synchroniser (ngspice by hand) | 685 |

At slow the run took 8.5 CPU-minutes against 15.2 minutes in the fresh-clone run, for more than
twice the simulated time. The fresh-clone figures are wall minutes of single-threaded runs, close
to CPU minutes. The machine carried other simulations during every run, so these times can move
by about 10 %.

The spine_front bench, which keeps whole buffers only at taps 8 and 16, took 367 CPU-seconds at
typical, 255 at slow and 486 at fast on the same cells.

## Idle start of the clock lanes

Read cycle by cycle (ngspice by hand on the spine deck at typical, schematic), the ck arrival at
tap 16 was still moving at 12.9 ns: 224.7 ps then, 221.0 ps at 23 ns. The clock lanes' regulators
started unloaded and took about 20 ns to reach their running level. With tx_clock's driver enable
held low until 2 ns, idle holds the flying caps charged and the regulators loaded, and the same
arrival is within 0.3 ps of 221.2 ps from 4.5 ns on, with the duty within 0.1 % from 6 ns. The
readings now start at the first pad edge after 6.9 ns and the run ends at 19.4 ns.

At slow, bit_clkbuf's AC-coupled conversion still settles for about 10 ns (its 10 kohm and
150 fF, at the slow passives). The bench's own check of that, duty_settle_pct, reads 0.11 % at
slow. The model's spine deck reads ck to ckb with a 5 ps bound, which failed from 6 ns at slow
(5.4 ps), so that deck keeps its 11.5 ns of settling.

| corner | spread_ps | duty_pct | duty_settle_pct | wall minutes |
| --- | --- | --- | --- | --- |
| typical | 13.85 | 50.76 | 0.02 | 7.2 |
| slow | 19.07 | 51.18 | 0.11 | 7.0 |
| fast | 16.65 | 50.72 | 0.01 | 8.4 |

These are `signoff sim signoff/slice.toml spine --corner C -j 1` runs on the cells of commit a47545b,
schematic, each with about seven other simulations on the machine.
