* A schematic of five devices: two in the cell, three in a nested subcircuit used once.
.subckt inner a y vdd vss
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u m=4
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XR y vss vss rppd w=1u l=2u b=0
.ends inner
.subckt rx_sampler inp inn ck q qb vdd vss
Xa inp q vdd vss inner
XMa q inp vss vss sg13_lv_nmos w=1u l=0.13u $ a comment inner
XC q vss cap_cmim w=5u l=5u
.ends rx_sampler
