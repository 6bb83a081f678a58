# Deskew bench: run time

The deskew bench has two parts: one sweep transient over the 32 codes, which gives the delay to
ck and the duty of ck and ckb, and the aperture search at six codes. We timed the two halves of
the deck by hand with the typical header (schematic). The sweep took 177 CPU-seconds and the
search 149, spread over its 54 transients of 2.4 to 3.2 s each. About 0.7 s of every search run
is the reset that re-reads the circuit after the data-step time changes.

## Aperture search

The old search bisected a 350 ps window in seven steps after simulating both window ends, nine
runs a code. Its result is the middle of one of 128 cells of 2.7 ps. The new search finds the
same cell with fewer runs:

- It starts at the cell where the previous probe code flipped (code 0 starts 25 ps after the
  input crossing), widens in steps of 1, 2, 4 and so on cells until one run decides high and
  another low, and then halves between them.
- A flip at either window end fails the bench, as a window without a flip did before.
- Each run stops 50 ps after the decision is read instead of at 4 ns.

As long as the decision flips once inside the window, which the bisection also assumed, the
search ends on the same cell. The offset then moves only through the ck edge, which is averaged
over the runs made and shifts slightly with the data-step time. The offsets moved by up to
0.07 ps. The search took 22 runs at typical and fast, 24 at slow and 32 at slow with -20 C.

Every run keeps its own reset. Altering the data source instead saves about 0.7 s a run, but at
code 23 at typical it decided the step at cell 87 high where the reset run decides it low, so the
offset landed one cell (2.7 ps) away from the old bench.

## Sweep

The sweep is unchanged. A 40 ps step limit saved 17 % of its CPU time and moved the delays by up
to 1.0 ps at typical. Any change to the sweep also moves the delays that anchor the search
window at the six probe codes, and an offset whose flip lies near a cell edge then jumps by
2.7 ps. Holding codes 0, 1, 30 and 31 for fewer cycles, since they need no duty, would remove at
most 16 of the sweep's 288 cycles. KLU gave the same sweep figures at typical to the last printed
digit, but its speed could not be told apart from the machine's load, so it is not used.

## Figures

Old figures are from the last whole CI run, new ones from the deskew bench at each corner
(schematic). The largest difference of any aperture_ps_N is given in the last column.

| corner | range_ps, old / new | max_step_ps, old / new | min_step_ps, old / new | duty_worst_pct, old / new | aperture, largest difference (ps) |
| --- | --- | --- | --- | --- | --- |
| typical | 218.550 / 218.615 | 7.962 / 7.965 | 6.414 / 6.418 | 50.859 / 50.859 | 0.06 |
| slow | 241.809 / 241.833 | 9.527 / 9.529 | 6.678 / 6.678 | 51.408 / 51.408 | 0.03 |
| fast | 191.222 / 191.158 | 6.967 / 6.961 | 4.717 / 4.698 | 51.063 / 51.063 | 0.08 |
| slow, -20 C | 279.143 / 279.140 | 15.067 / 15.058 | 7.552 / 7.554 | 51.436 / 51.436 | 0.03 |

With the thermometer fault patch on a copy of the tree, the bench reads min_step_ps = -59.72 ps
at typical, as the old bench did in the last whole CI run, so deskew_monotonic still fails.

Through signoff at typical, one run of the old bench took 295 CPU-seconds and one of the new
bench (with the fault patch) 237. Two runs at each corner took 493 (typical and typical at
-20 C), 480 (slow and slow at -20 C) and 488 (fast twice), so a run now takes 237 to 247
CPU-seconds. The sweep is about three quarters of that.

## Model deck

The model's deskew deck now runs the bench's sweep and search without the duty readings, and
the model takes the offset as linear in code between the same six codes. The old model deck
held four cycles a code and bisected codes 0 and 31 only. Its table differed from the bench's
by up to 1.9 ps at typical, 6.5 ps at slow (code 24) and 1.0 ps at fast (lane runs of the last
whole CI run), mostly at codes 16 and 24, where a stage B segment switches in and the bias
settles slowly. In that old model run at slow, the fourth cycle after the carry into code 24 was
still 5.2 ps off the bench's ninth. A table within 0.5 ps of the bench at every code therefore
needs the bench's own sweep, and any shorter hold also moves the search grid. The deck costs
about as much as the bench.

The new deck was run through the model with the header and cells of each corner's bench run
(schematic):

| corner | largest difference from the bench's table (ps) | CPU seconds, new | CPU seconds, old deck in the lane |
| --- | --- | --- | --- |
| typical | 0.09 | 218 | 200 |
| slow | 0.08 | 243 | 198 |
| fast | 0.09 | 219 | 210 |

The differences stay within the 0.1 ps to which the bench's measurements round the delays late
in the sweep.

The model's deck had by then become the bench less its duty readings, about a hundred lines
written twice that had to stay alike. The model now runs benches/deskew.sp itself, as it runs
the sampler bench, and reads the bench's own aperture_ps_N and aperture_offset_0_ps, so the lane's
codes come from the table that the deskew rows judge at the same corner. The duty readings add
only measurements to the same sweep.
