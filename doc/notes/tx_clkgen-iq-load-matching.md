# tx_clkgen: I/Q spacing set by unequal loads

The first cut put cf 50 ps early with qsel=1 (262 ps of I/Q spacing instead of 312.5 ps).
The I flop's output carried the Q flop's open master, and its splitter fed both the cf mux and
the ci mux, while the Q flop and its splitter carried only an off dummy device and one mux.
The slow, heavily loaded I edge then set the spacing.

We fixed it in two steps:

- Two unused flops now load qphase and qphasen exactly as the real flop inputs load iphase
  and iphasen (one with its master open, one with it shut when the phase changes).
- The cf mux and the ci mux each get their own pair of I and Q splitters, so the selected
  phase sees the same load whichever way qsel is set.

The spacing is now within a few ps of the input clock's high time.
