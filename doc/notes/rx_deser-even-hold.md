# rx_deser: even sampler output taken on the same edge

qe was first captured on ck, the same edge on which the even sampler decides. The sampler's
output moves about 90 ps after that edge (86 ps at typical with a 100 mV input), while the
local shift clock reached the flops 102 ps after ck. The first flop could therefore take the
new bit in place of the old one.

qe is now taken on the ckb edge (flop even0) and passes to the ck shift register half a
period later. Both sampler outputs then have about 400 ps of hold and 850 ps of setup at
their first flop at typical.
