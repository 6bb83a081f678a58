# rx_sampler: trim legs and gate kick

The first trim put binary-weighted PMOS devices with switched gates straight onto xa and xb. The
on devices added channel capacitance to their side, and at this node the capacitance outweighed
their current, so code 32 sat near +80 mV and the transfer ran the wrong way for long units.

We moved the switched legs behind two always-on injection devices, so xa and xb see the same
load at every code. The MSB then stepped backwards between codes 31 and 32 (about -10 mV). The
tail edge kicked the gates of the 32 on legs through a small inverter, which weakened only the
side that held the MSB. Both sides now take their gates from equal inverters, and bits 3 to 5
have cap_cmim on each gate net. The transfer is monotonic again at typical without mismatch.
