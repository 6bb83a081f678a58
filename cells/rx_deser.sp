.subckt rx_deser_flop d q clk clkb vdd vss

* MASTER, OPEN WHILE CLK IS LOW
XMn1 d clkb master vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ passes 1.2 V data within 40 ps into the master node
XMp1 d clk master vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ completes the gate so the level is passed without a Vt loss
XMn2 masterb master vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ drives the slave gate and its own keeper, about 3 fF
XMp2 masterb master vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 $ 1.6x the NMOS for even edges
XMn3 masterk masterb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the input gate
XMp3 masterk masterb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the input gate
XMn4 masterk clk master vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, only closes the loop while the master holds
XMp4 masterk clkb master vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate, only closes the loop while the master holds

* SLAVE, OPEN WHILE CLK IS HIGH
XMn5 masterb clk slave vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ same gate as the master input
XMp5 masterb clkb slave vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 $ same gate as the master input
XMn6 q slave vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 $ drives the next flop, a load flop and 10 um of route, about 5 fF
XMp6 q slave vdd vdd sg13_lv_pmos w=1.3u l=0.13u ng=1 $ 1.6x the NMOS for even edges
XMn7 slavek q vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the slave gate
XMp7 slavek q vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ weak keeper, overridden by the slave gate
XMn8 slavek clkb slave vss sg13_lv_nmos w=0.3u l=0.13u ng=1 $ keeper gate, closes the loop while the slave holds
XMp8 slavek clk slave vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 $ keeper gate, closes the loop while the slave holds
.ends rx_deser_flop

.subckt rx_deser_inv a y vdd vss wn=0.5u wp=1u l=0.13u
XMn1 y a vss vss sg13_lv_nmos w={wn} l={l} ng=1 $ size set per instance by its fan-out or delay
XMp1 y a vdd vdd sg13_lv_pmos w={wp} l={l} ng=1 $ set per instance for equal rise and fall
.ends rx_deser_inv

.subckt rx_deser qe qo ck ckb q4 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss

* SHIFT CLOCKS
* Four extra stages delay the shift clock by about 200 ps. This matches the path from the
* tap-8 ck through rx_clkdiv and the load buffer below, so the load edge stays in the middle
* of the shift window at every corner instead of drifting with gate delay.
Xshift1 ck shift_a vdd vss rx_deser_inv wn=0.5u wp=1u $ keeps the load on the bit_clkbuf output near 2 fF
Xshift2 shift_a shift_b vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ long channel for about 60 ps a stage, PMOS widened for equal edges
Xshift3 shift_b shift_c vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ long channel for about 60 ps a stage, PMOS widened for equal edges
Xshift4 shift_c shift_d vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ long channel for about 60 ps a stage, PMOS widened for equal edges
Xshift5 shift_d shift_e vdd vss rx_deser_inv wn=0.7u wp=1.4u $ fan-out of four into the last stage
Xshift6 shift_e shift vdd vss rx_deser_inv wn=2u wp=4u $ clock gates of nine flops plus route, about 20 fF
Xshiftb1 ckb shiftb_a vdd vss rx_deser_inv wn=0.5u wp=1u $ matched to the ck path
Xshiftb2 shiftb_a shiftb_b vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ matched to the ck path
Xshiftb3 shiftb_b shiftb_c vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ matched to the ck path
Xshiftb4 shiftb_c shiftb_d vdd vss rx_deser_inv wn=0.5u wp=1.6u l=0.25u $ matched to the ck path
Xshiftb5 shiftb_d shiftb_e vdd vss rx_deser_inv wn=0.7u wp=1.4u $ matched to the ck path
Xshiftb6 shiftb_e shiftb vdd vss rx_deser_inv wn=2u wp=4u $ matched to the ck path
Cshift shift vss 6f
Cshiftb shiftb vss 6f

* EVEN STREAM
* qe is first taken on the ckb edge, half a period after the sampler decided. Taking it on ck
* would leave only the sampler's own clock-to-q (about 90 ps), less the local clock delay, as
* hold.
Xeven0 qe even0 shiftb shift vdd vss rx_deser_flop
Xeven1 even0 even1 shift shiftb vdd vss rx_deser_flop
Xeven2 even1 even2 shift shiftb vdd vss rx_deser_flop
Xeven3 even2 even3 shift shiftb vdd vss rx_deser_flop
Xeven4 even3 even4 shift shiftb vdd vss rx_deser_flop

* ODD STREAM
* The first odd flop moves qo from the ckb domain onto ck. With the shift clock 310 ps behind
* ck, qo keeps about 400 ps of hold and 850 ps of setup there.
Xodd1 qo odd1 shift shiftb vdd vss rx_deser_flop
Xodd2 odd1 odd2 shift shiftb vdd vss rx_deser_flop
Xodd3 odd2 odd3 shift shiftb vdd vss rx_deser_flop
Xodd4 odd3 odd4 shift shiftb vdd vss rx_deser_flop

Ceven0 even0 vss 1f
Ceven1 even1 vss 1f
Ceven2 even2 vss 1f
Ceven3 even3 vss 1f
Ceven4 even4 vss 1f
Codd1 odd1 vss 1f
Codd2 odd2 vss 1f
Codd3 odd3 vss 1f
Codd4 odd4 vss 1f

* LOAD CLOCKS
Xload1 q4 load_pre vdd vss rx_deser_inv wn=0.7u wp=1.4u $ about 3 fF on the shared q4 route
Xload2 load_pre load vdd vss rx_deser_inv wn=3u wp=6u $ eight flops, the loadb inverter and route, about 25 fF
Xload3 load loadb vdd vss rx_deser_inv wn=2u wp=4u $ trails load by one stage, harmless with 300 ps around the edge
Cload load vss 6f
Cloadb loadb vss 6f

* WORD REGISTER
Xword0 even4 r0 load loadb vdd vss rx_deser_flop
Xword1 odd4 r1 load loadb vdd vss rx_deser_flop
Xword2 even3 r2 load loadb vdd vss rx_deser_flop
Xword3 odd3 r3 load loadb vdd vss rx_deser_flop
Xword4 even2 r4 load loadb vdd vss rx_deser_flop
Xword5 odd2 r5 load loadb vdd vss rx_deser_flop
Xword6 even1 r6 load loadb vdd vss rx_deser_flop
Xword7 odd1 r7 load loadb vdd vss rx_deser_flop
.ends rx_deser
