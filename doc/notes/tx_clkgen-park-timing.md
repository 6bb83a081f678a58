# tx_clkgen: parking cf inside the both-low window

The select retiming turns the I/Q mux halves off and on only in the 312 ps after Q falls, while I and Q are both low. The first two versions missed that window or missed a resume. The runs were scratch decks of tx_clkgen with the bench loads and a round of ten select changes (schematic).

## Slow control path (typical)

The control flops first took their clocks through a NOR or NAND and an inverter, and the enable went through a NAND and an inverter to the mux gates. en fell 226 ps after Q fell and the I gate closed 206 ps after it, so the window had about 80 ps left at typical. In the first version, with smaller flops, en fell inside I's high phase and cf showed high phases of 350 to 540 ps after every change.

Each clock phase now comes from qtrue2 or qcomp2 in one gate, so the masters close as the slaves open, and two registers (ion, qon) drive the mux gates directly. The I gate now closes about 170 ps after Q falls at typical.

## Missed resume (slow)

With the registers at k=2 throughout, the resume after I to Q was lost at slow: cf_parks was 9 for 10 changes, because Q to I was taken while cf was still parked and cf stayed low for 4.4 ns. The NOR that computes qon's next state has a stacked PMOS, and a k=2 master held it at 0.77 V until Q fell, so the register kept 0.

The masters are now k=1 whatever the slave size, and the two NORs have 3u PMOS stacks. The same round gave ten parks and a shortest phase of 619 ps at slow and 623 ps at fast.

## Reset read window

The coarse taps and the held copy on ci put two more stages in both clock paths, so cf's first
rise after reset comes 151 ps later than before at every release phase. The first tx_clocks run
at slow on the new cell was voided: after release 4 cf's third rise fell past the 5.1 ns that
each reset run lasted, and its measure failed. The reset runs now last 5.4 ns, and the slow run
met every row on them.

## Truncation tolerance in the change run

The select-change run in tx_clocks reads only cf's phase widths, so we tried a looser trtol on
that run alone (`option trtol=N` ahead of its `tran`, against the deck's 10). A value would be
taken if cf_parks stayed 80 and cf_change_phase_min_ps stayed within 3 ps at every corner, with
at least 6 % of the whole bench saved. None qualified, and the deck is unchanged.

| trtol | corner | time points | Newton iterations | CPU seconds | cf_change_phase_min_ps | cf_parks |
| --- | --- | --- | --- | --- | --- | --- |
| 10 | typical | 11,765 | 48,863 | 312.4 | 617.65 | 80 |
| 15 | typical | 10,976 | 46,175 | 292.5 | 617.15 | 80 |
| 20 | typical | 10,655 | 45,151 | 282.5 | 616.93 | 80 |
| 40 | typical | 10,143 | 43,535 | 278.3 | 619.99 | 80 |
| 10 | slow | 10,875 | 43,676 | 241.7 | 612.68 | 80 |
| 20 | slow | 10,191 | 41,438 | 341.5 | 615.03 | 80 |
| 40 | slow | 10,050 | 41,034 | 238.2 | 616.64 | 80 |
| 10 | fast | 14,250 | 61,805 | 372.0 | 621.73 | 80 |
| 20 | fast | 11,683 | 52,877 | 452.7 | 614.30 | 80 |
| 40 | fast | 10,568 | 49,278 | 286.3 | 622.90 | 80 |

The rest of the bench (the settings run and the eight reset runs) took 8,551, 8,302 and 8,779
time points, 32,302, 30,717 and 33,932 iterations and 222.7, 235.2 and 226.7 CPU-seconds at
typical, slow and fast, so the whole bench came to about 535, 477 and 599 CPU-seconds.

- trtol=40 moved the shortest phase by 3.96 ps at slow.
- trtol=20 moved it by 7.43 ps at fast. It saved 4.6 % of the whole bench's iterations at
  typical and 3.0 % at slow, short of 6 % either way.
- trtol=15 saved 20 CPU-seconds at typical, under 4 % of the bench, so we did not run it at slow
  and fast.

The shortest phase does not follow trtol in one direction. At fast it read 7.4 ps short at 20 and
1.2 ps long at 40, so a passing value at one corner says little about the next. At slow and fast
the runs at trtol=20 took more CPU time than those at 10 for fewer iterations, which we put down
to a busier machine. The iteration counts are the better guide to the saving.

Each run was `/usr/bin/time -f %U ngspice -b run.sp` with signoff's start-up file on a copy of the
deck that signoff wrote in the whole CI run on 35c8dae (schematic). The copies were cut to the
change run, and `rusage all` was added at the end for the counts. At trtol=10 they printed
cf_change_phase_min_ps and cf_parks exactly as that CI run at all three corners. The rest of the
bench ran the same way, cut after the reset runs.
