# bit_clkbuf: deskew table at the sampler aperture

The deskew rows used to read the delay from the buffer input to ck's crossing. Training sees the
aperture, the data-step time at which the sampler's decision flips, and the two differ by the
sampler's own clock-to-aperture time. The first deskew bench found that offset by bisection at
codes 0 and 31 only, and at slow it put the code-31 aperture 59 ps ahead of ck's crossing, which
was not understood. It also read the duty cycle from one ck cycle.

## How the bench reads it now

- One transient steps the code from 0 to 31, five clock cycles a code (nine at codes 0, 1, 8 and
  the six aperture codes). The last cycle gives the delay to ck's crossing, and the cycles before
  it give the duty of ck and of ckb (doc/notes/deskew-run-time.md).
- The offset from ck's crossing to the aperture is found by bisection at codes 0, 15, 16, 23, 24
  and 31, nine transients a code, each with a 100 mV data step on the even sampler. Each run
  measures its own ck edge, so the offset does not depend on how far the buffer has settled.
- The aperture table is the delay to ck plus the offset, taken linearly in code between the
  measured codes. The rows read range and steps from this table.
- The spine tap starts balanced at mid swing, so the coupling caps in bit_clkbuf start near
  their running charge.

Bisection at every code would cost about 290 transients a corner. The offset moves slowly
within a thermometer segment but jumps where a stage B segment switches in. At slow we bisected
it at eight codes (schematic, deskew bench procedure on the new buffer):

| code | 0 | 7 | 8 | 15 | 16 | 23 | 24 | 31 |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| offset (ps) | 31.7 | 33.6 | 33.3 | 34.0 | 35.4 | 36.9 | 38.2 | 37.4 |

A first version of the bench bisected codes 0, 16 and 31 only. Its straight lines missed the
jumps at codes 16 and 24 by up to 1.8 ps, which understated the steps into those codes by
about 1 ps at slow. The bench now bisects both sides of those two jumps. The jump at code 8
(0.3 ps) and the bends within a segment are left to the interpolation, which is good to about
0.5 ps at codes 7 and 8.

The aperture runs use a 20 ps time-step limit, which moves every offset alike by about 0.3 ps
against a 10 ps limit (codes 0, 16 and 31 at slow). The sweep uses the same limit and reads the
steps within 0.3 ps of a 5 ps limit (four codes at typical) at less than half the CPU time.
The whole bench took 3.5 to 4.5 CPU-minutes at typical (two runs), 3.6 at slow and 3.9 at fast,
depending on the load on the machine.

| corner | aperture, code 0 to 31 (ps) | range (ps) | steps (ps) | offset at codes 0 / 16 / 31 (ps) | duty, codes 2 to 29 (%) |
| --- | --- | --- | --- | --- | --- |
| typical | 164.4 to 382.9 | 218.6 | 6.4 to 8.0 | 23.7 / 25.3 / 28.5 | 50.4 to 50.9 |
| slow | 221.9 to 463.7 | 241.8 | 6.7 to 9.5 | 31.5 / 35.1 / 37.2 | 50.5 to 51.4 |
| fast | 116.9 to 308.1 | 191.2 | 4.7 to 7.0 | 9.1 / 11.4 / 12.9 | 50.4 to 51.1 |

## The slow aperture

We ran the first version of the new bench (three bisected codes) on the first buffer at slow
(schematic, deskew bench on a copy of the tree with the old bit_clkbuf). The aperture sits
21.8 ps after ck's crossing at code 0, 23.9 at code 16 and 25.6 at code 31, and the duty of ck
and ckb is 48.8 to 49.8 % over codes 2 to 29. Range at the aperture is 277.5 ps and the largest
step 10.5 ps.

The 59 ps figure came from the first bench's start-up. That bench started the tap at a static
differential level, so the coupling caps began charged for a DC input, and it read its edges at
3.85 ns. At slow, code 31, ck was still distorted there (56.2 % duty against 49.2 % settled), and
the bisection on that cycle put the flip 59 ps early. Started balanced and read on its own ck
edge, the same buffer and sampler give an aperture after ck's crossing at every code. We did not
trace how the distorted cycle moved the flip inside the sampler.
