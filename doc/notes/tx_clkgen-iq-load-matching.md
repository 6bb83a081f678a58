# tx_clkgen: I/Q spacing set by unequal loads

The first cut put cf 50 ps early with qsel=1 (262 ps of I/Q spacing instead of 312.5 ps).
The I output carried the Q divider's open input, and one I splitter fed both the cf mux and
the ci mux, while the Q output carried only an off dummy device and one mux. The slow,
heavily loaded I edge then set the spacing.

The cf mux and the ci mux now each get their own pair of I and Q splitters, so the selected
phase sees the same load whichever way qsel is set. The divider was later rebuilt as a ring of
two equal latches, in which I and Q load each other's inputs equally and no dummy loads are
needed.
