# tx_clkgen: Q stuck low at the slow corner

The Q divider was first a flop that sampled I on the rising edge of ckb. Its setup window was
half a 1.6 GHz period less the I flop's clock-to-q. At slow (1.14 V, 105 C) the clock-to-q
grew to about 300 ps, the window closed, and Q stayed at 0, so cf was flat with qsel=1.

The divider is now two equal latches in a ring, one open while ck is high (I) and one open
while ckb is high (Q). Each latch input has been still for half a period when the latch opens,
so no setup time is spent, and the I/Q spacing is one latch delay on each side. The reset
puts both latches at 0, which is a consistent state of the ring. rstb must be released while
ck is low, because a release while ck is high lets I rise at once with a short first high phase.
