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
