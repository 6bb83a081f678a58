.subckt tx_clkgen_dff d clk clkb rstb rst q qn vdd vss

* MASTER
XMt1n d clkb ma vss sg13_lv_nmos w=0.8u l=0.13u $ input gate, open while clk is low
XMt1p d clk ma vdd sg13_lv_pmos w=1.2u l=0.13u $ input gate, open while clk is low
XMa1n mb ma x1 vss sg13_lv_nmos w=1.2u l=0.13u $ NAND with rstb, stacked pair at twice the inverter width
XMa2n x1 rstb vss vss sg13_lv_nmos w=1.2u l=0.13u $ NAND with rstb, stacked pair at twice the inverter width
XMa1p mb ma vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ rise matched to the stacked pull-down
XMa2p mb rstb vdd vdd sg13_lv_pmos w=0.6u l=0.13u $ reset pull-up, static
XMf1n mf mb vss vss sg13_lv_nmos w=0.6u l=0.13u $ keeper, also drives the complementary slave
XMf1p mf mb vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ keeper, also drives the complementary slave
XMt2n mf clk ma vss sg13_lv_nmos w=0.4u l=0.13u $ keeper gate, open while clk is high
XMt2p mf clkb ma vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper gate, open while clk is high

* SLAVES
* Two slaves, one from mb and one from mf, give q and qn one gate delay each after clk.
* An inverter between q and qn would put a gate of skew on every crossing. Each slave is held
* from the other's output, so a runt clock cannot leave q and qn equal.
XMt3n mb clk sa vss sg13_lv_nmos w=0.8u l=0.13u $ transfer gate, open while clk is high
XMt3p mb clkb sa vdd sg13_lv_pmos w=1.6u l=0.13u $ transfer gate, wide PMOS so sa rises as fast as it falls
XMo1n q sa vss vss sg13_lv_nmos w=1.5u l=0.13u $ NOR with rst, fall equal to the NAND below
XMo2n q rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset pull-down, static
XMo1p q sa x2 vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ stacked pair, rise equal to the NAND's stacked pull-down
XMo2p x2 rst vdd vdd sg13_lv_pmos w=3u l=0.13u ng=2 $ stacked pair, rise equal to the NAND's stacked pull-down
XMt4n qn clkb sa vss sg13_lv_nmos w=0.4u l=0.13u $ keeper gate from qn, open while clk is low
XMt4p qn clk sa vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper gate from qn, open while clk is low

XMt5n mf clk sb vss sg13_lv_nmos w=0.8u l=0.13u $ copy of the true transfer gate
XMt5p mf clkb sb vdd sg13_lv_pmos w=1.6u l=0.13u $ copy of the true transfer gate
XMn1n qn sb x3 vss sg13_lv_nmos w=2u l=0.13u $ NAND with rstb, stacked pair, fall equal to the NOR's stacked pull-up
XMn2n x3 rstb vss vss sg13_lv_nmos w=2u l=0.13u $ NAND with rstb, stacked pair, fall equal to the NOR's stacked pull-up
XMn1p qn sb vdd vdd sg13_lv_pmos w=2.2u l=0.13u $ rise equal to the NOR's 1.5u pull-down
XMn2p qn rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ reset pull-up, static
XMt6n q clkb sb vss sg13_lv_nmos w=0.4u l=0.13u $ keeper gate from q, open while clk is low
XMt6p q clk sb vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper gate from q, open while clk is low

Cma ma vss 0.5f
Csa sa vss 0.5f
Csb sb vss 0.5f
.ends tx_clkgen_dff

.subckt tx_clkgen_latch d dn en enb rstb rst q qn vdd vss
* Each half is held from the other half's output, so q = qn is never stable. The ring inverts
* inside the Q latch, whose NOR half is fed by the I latch's NAND output and the other way
* round, so the NOR and the NAND have the same drive in each direction.
XMtan dn en sa vss sg13_lv_nmos w=0.8u l=0.13u $ transfer gate, open while en is high
XMtap dn enb sa vdd sg13_lv_pmos w=1.6u l=0.13u $ wide PMOS so sa rises as fast as it falls
XMo1n q sa vss vss sg13_lv_nmos w=1.5u l=0.13u $ NOR with rst, as strong as the NAND's stacked pull-down
XMo2n q rst vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset pull-down, static
XMo1p q sa x2 vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 $ stacked pair, as strong as the NAND's 1.5u pull-up
XMo2p x2 rst vdd vdd sg13_lv_pmos w=2.8u l=0.13u ng=2 $ stacked pair, as strong as the NAND's 1.5u pull-up
XMkan qn enb sa vss sg13_lv_nmos w=0.4u l=0.13u $ keeper gate from qn, open while en is low
XMkap qn en sa vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper gate from qn, open while en is low

XMtbn d en sb vss sg13_lv_nmos w=0.8u l=0.13u $ copy of the true transfer gate
XMtbp d enb sb vdd sg13_lv_pmos w=1.6u l=0.13u $ copy of the true transfer gate
XMn1n qn sb x3 vss sg13_lv_nmos w=2.8u l=0.13u ng=2 $ NAND with rstb, stacked pair as strong as the NOR's 1.5u pull-down
XMn2n x3 rstb vss vss sg13_lv_nmos w=2.8u l=0.13u ng=2 $ NAND with rstb, stacked pair as strong as the NOR's 1.5u pull-down
XMn1p qn sb vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ as strong as the NOR's stacked pull-up
XMn2p qn rstb vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ reset pull-up, static
XMkbn q enb sb vss sg13_lv_nmos w=0.4u l=0.13u $ keeper gate from q, open while en is low
XMkbp q en sb vdd sg13_lv_pmos w=0.6u l=0.13u $ keeper gate from q, open while en is low

Csa sa vss 0.5f
Csb sb vss 0.5f
.ends tx_clkgen_latch

.subckt tx_clkgen_hold d en enb x y vdd vss k=1
XMtn d en x vss sg13_lv_nmos w={k*0.8u} l=0.13u $ transfer gate, overrides the keeper at every corner
XMtp d enb x vdd sg13_lv_pmos w={k*1.2u} l=0.13u $ transfer gate, overrides the keeper at every corner
XMin y x vss vss sg13_lv_nmos w={k*1u} l=0.13u $ k=2 where y drives the mux gates
XMip y x vdd vdd sg13_lv_pmos w={k*2u} l=0.13u $ twice the NMOS, trip point near vdd/2
XMkn x y vss vss sg13_lv_nmos w=0.2u l=0.5u $ keeper, about fifteen times weaker than the transfer gate
XMkp x y vdd vdd sg13_lv_pmos w=0.3u l=0.5u $ keeper, about fifteen times weaker than the transfer gate
.ends tx_clkgen_hold

.subckt tx_clkgen_reg d cm cmb cs csb q qn vdd vss k=1
* The master stays at k=1 even where the slave is larger. A k=2 master held its input NOR at
* 0.77 V through the setup window at slow, and the flop missed a resume.
Xmaster d cm cmb dm dmn vdd vss tx_clkgen_hold
Xslave dmn cs csb qn q vdd vss tx_clkgen_hold k={k}
.ends tx_clkgen_reg

.subckt tx_clkgen_xnor a an b bn y vdd vss
XMt1n b a y vss sg13_lv_nmos w=0.5u l=0.13u $ passes b while a is high, one NAND input to drive
XMt1p b an y vdd sg13_lv_pmos w=0.7u l=0.13u $ passes b while a is high, one NAND input to drive
XMt2n bn an y vss sg13_lv_nmos w=0.5u l=0.13u $ passes bn while a is low
XMt2p bn a y vdd sg13_lv_pmos w=0.7u l=0.13u $ passes bn while a is low
.ends tx_clkgen_xnor

.subckt tx_clkgen_nand3 a b c y vdd vss
XMn1 y a x1 vss sg13_lv_nmos w=0.5u l=0.13u $ static control logic, minimum size
XMn2 x1 b x2 vss sg13_lv_nmos w=0.5u l=0.13u $ static control logic, minimum size
XMn3 x2 c vss vss sg13_lv_nmos w=0.5u l=0.13u $ static control logic, minimum size
XMp1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static control logic, minimum size
XMp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static control logic, minimum size
XMp3 y c vdd vdd sg13_lv_pmos w=0.5u l=0.13u $ static control logic, minimum size
.ends tx_clkgen_nand3

.subckt tx_clkgen_inv a y vdd vss
XMn y a vss vss sg13_lv_nmos w=0.5u l=0.13u $ control logic, minimum size
XMp y a vdd vdd sg13_lv_pmos w=1u l=0.13u $ twice the NMOS
.ends tx_clkgen_inv

.subckt tx_clkgen_split a an y yn vdd vss k=1
XMyn y an vss vss sg13_lv_nmos w={k*1u} l=0.13u ng={max(1, floor(k/2+0.5))} $ k sets the load, 2 um fingers
XMyp y an vdd vdd sg13_lv_pmos w={k*2u} l=0.13u ng={max(1, floor(k+0.5))} $ twice the NMOS for equal edges
XMzn yn a vss vss sg13_lv_nmos w={k*1u} l=0.13u ng={max(1, floor(k/2+0.5))} $ mirror of XMyn
XMzp yn a vdd vdd sg13_lv_pmos w={k*2u} l=0.13u ng={max(1, floor(k+0.5))} $ mirror of XMyp

* CROSS COUPLING
XMcyn y yn vss vss sg13_lv_nmos w={k*0.25u} l=0.13u ng={max(1, floor(k/8+0.5))} $ a quarter of the driver, pulls the two crossings together
XMcyp y yn vdd vdd sg13_lv_pmos w={k*0.5u} l=0.13u ng={max(1, floor(k/4+0.5))} $ a quarter of the driver, pulls the two crossings together
XMczn yn y vss vss sg13_lv_nmos w={k*0.25u} l=0.13u ng={max(1, floor(k/8+0.5))} $ mirror of XMcyn
XMczp yn y vdd vdd sg13_lv_pmos w={k*0.5u} l=0.13u ng={max(1, floor(k/4+0.5))} $ mirror of XMcyp
.ends tx_clkgen_split

.subckt tx_clkgen_mux it ic qt qc ion ionb qon qonb yt yc vdd vss
XMitn it ion yt vss sg13_lv_nmos w=2u l=0.13u $ about 250 ohm into the buffer input
XMitp it ionb yt vdd sg13_lv_pmos w=3u l=0.13u $ about 250 ohm into the buffer input
XMicn ic ion yc vss sg13_lv_nmos w=2u l=0.13u $ same as the true side
XMicp ic ionb yc vdd sg13_lv_pmos w=3u l=0.13u $ same as the true side
XMqtn qt qon yt vss sg13_lv_nmos w=2u l=0.13u $ Q gates equal to I gates, so both settings see one path
XMqtp qt qonb yt vdd sg13_lv_pmos w=3u l=0.13u $ Q gates equal to I gates, so both settings see one path
XMqcn qc qon yc vss sg13_lv_nmos w=2u l=0.13u $ same as the true side
XMqcp qc qonb yc vdd sg13_lv_pmos w=3u l=0.13u $ same as the true side
.ends tx_clkgen_mux

.subckt tx_clkgen_mux4 t0 t0n t1 t1n t2 t2n t3 t3n s0 s0n s1 s1n y yn vdd vss
XMa0n t0 s0n u vss sg13_lv_nmos w=1u l=0.13u $ 1u/4u, so two gates in series pass rises as fast as falls
XMa0p t0 s0 u vdd sg13_lv_pmos w=4u l=0.13u $ 1u/4u, so two gates in series pass rises as fast as falls
XMa1n t1 s0 u vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMa1p t1 s0n u vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMa2n t2 s0n v vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMa2p t2 s0 v vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMa3n t3 s0 v vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMa3p t3 s0n v vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMb0n u s1n y vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMb0p u s1 y vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMb1n v s1 y vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMb1p v s1n y vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0

XMc0n t0n s0n un vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMc0p t0n s0 un vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMc1n t1n s0 un vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMc1p t1n s0n un vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMc2n t2n s0n vn vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMc2p t2n s0 vn vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMc3n t3n s0 vn vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMc3p t3n s0n vn vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMd0n un s1n yn vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMd0p un s1 yn vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
XMd1n vn s1 yn vss sg13_lv_nmos w=1u l=0.13u $ same as tap 0
XMd1p vn s1n yn vdd sg13_lv_pmos w=4u l=0.13u $ same as tap 0
.ends tx_clkgen_mux4

* A tap is two splitters with a MIM load on each node, at minimum channel length. A load that
* does not move with vdd and short channels keep the tap's supply sensitivity near the plain
* inverter's, where long channels or starved current would raise it. What is left is printed
* by tx_clocks, the setting choice prefers the fewest taps, and the drift budget counts it.
.subckt tx_clkgen_tap a an y yn vdd vss
Xs1 a an b bn vdd vss tx_clkgen_split k=1
XCb b vss cap_cmim w=1.2u l=1.2u $ about 2 fF, sets d near 110 ps at typical
XCbn bn vss cap_cmim w=1.2u l=1.2u $ matched to XCb
Xs2 b bn y yn vdd vss tx_clkgen_split k=1
XCy y vss cap_cmim w=1.2u l=1.2u $ same as XCb
XCyn yn vss cap_cmim w=1.2u l=1.2u $ matched to XCy
.ends tx_clkgen_tap

.subckt tx_clkgen_drive a an y yn vdd vss k=1
Xs1 a an b bn vdd vss tx_clkgen_split k={k}
Xs2 b bn c cn vdd vss tx_clkgen_split k={k*4}
Xs3 c cn y yn vdd vss tx_clkgen_split k={k*14}
Cb b vss 1f
Cbn bn vss 1f
Cc c vss 2f
Ccn cn vss 2f
.ends tx_clkgen_drive

.subckt tx_clkgen ck ckb rstb qsel cd0 cd1 ci cib cf cfb c4 c4b c8 vdd vss

* INPUT BUFFERS
XMin1n ckn ck vss vss sg13_lv_nmos w=1u l=0.13u $ about 5 fF on the 50 ohm source
XMin1p ckn ck vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the NMOS for equal edges
XMin2n ckbuf ckn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ drives the gate pairs of the two latches
XMin2p ckbuf ckn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ twice the NMOS for equal edges
XMib1n ckbn ckb vss vss sg13_lv_nmos w=1u l=0.13u $ copy of the ck buffer
XMib1p ckbn ckb vdd vdd sg13_lv_pmos w=2u l=0.13u $ copy of the ck buffer
XMib2n ckbbuf ckbn vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ copy of the ck buffer
XMib2p ckbbuf ckbn vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ copy of the ck buffer

* RESET SYNCHRONISER
* rstb is asserted at once and released on the second falling edge of ck after it rises, so
* every latch and flop leaves reset while the I latch is closed and the first I phase is whole.
XMrn rst rstb vss vss sg13_lv_nmos w=1u l=0.13u $ static, the two synchroniser flops
XMrp rst rstb vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, the two synchroniser flops
Xsync1 vdd ckbbuf ckbuf rstb rst rsync rsyncn vdd vss tx_clkgen_dff
Xsync2 rsync ckbbuf ckbuf rstb rst rstbs rsts vdd vss tx_clkgen_dff

* I AND Q DIVIDERS
* Two equal latches in a ring: the one open while ck is high gives I, the one open while ckb
* is high gives Q. Each input has been still for half a period when its latch opens, so the
* spacing is one latch delay on each side and no setup time is spent.
Xlati qphasen qphase ckbuf ckbbuf rstbs rsts iphase iphasen vdd vss tx_clkgen_latch
Xlatq iphase iphasen ckbbuf ckbuf rstbs rsts qphase qphasen vdd vss tx_clkgen_latch
Xsplitfi iphase iphasen itrue icomp vdd vss tx_clkgen_split k=1.5
Xsplitfq qphase qphasen qtrue qcomp vdd vss tx_clkgen_split k=1.5
Xsplitci iphase iphasen itrue2 icomp2 vdd vss tx_clkgen_split k=1.5
Xsplitcq qphase qphasen qtrue2 qcomp2 vdd vss tx_clkgen_split k=1.5

* MUXES
* ci passes a copy of the mux, clamps, buffer and tap selector, held on I and tap 0, so it
* leaves with cf. Each mux has its own pair of splitters, so the selected phase sees the same
* load whichever way qsel is set. Parking turns off both halves of cf's mux.
Xmuxf itrue icomp qtrue qcomp ion ionb qon qonb cfm cfbm vdd vss tx_clkgen_mux
Xmuxi itrue2 icomp2 qtrue2 qcomp2 vdd vss vss vdd cim cibm vdd vss tx_clkgen_mux

* PARKING CLAMPS
XMclt cfm enb vss vss sg13_lv_nmos w=0.3u l=0.13u $ holds cfm low while both mux halves are off, small junction on the path
XMclc cfbm en vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ holds cfbm high, same drive as XMclt
XMclti cim vss vss vss sg13_lv_nmos w=0.3u l=0.13u $ held off, matches the cf side
XMclci cibm vdd vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ held off, matches the cf side

* COARSE DELAY
* A split buffer gives the taps and the tap selector a strong edge from the mux output.
Xbuff cfm cfbm cfg cfgn vdd vss tx_clkgen_split k=1.5
Xtap1 cfg cfgn cft1 cft1n vdd vss tx_clkgen_tap
Xtap2 cft1 cft1n cft2 cft2n vdd vss tx_clkgen_tap
Xtap3 cft2 cft2n cft3 cft3n vdd vss tx_clkgen_tap
XMdt1n cft3l cft3 vss vss sg13_lv_nmos w=1u l=0.13u $ input of a fourth tap, so tap 3 steps like the others
XMdt1p cft3l cft3 vdd vdd sg13_lv_pmos w=2u l=0.13u $ input of a fourth tap, so tap 3 steps like the others
XMdt2n cft3nl cft3n vss vss sg13_lv_nmos w=1u l=0.13u $ input of a fourth tap, so tap 3 steps like the others
XMdt2p cft3nl cft3n vdd vdd sg13_lv_pmos w=2u l=0.13u $ input of a fourth tap, so tap 3 steps like the others
Xself cfg cfgn cft1 cft1n cft2 cft2n cft3 cft3n cd0a cd0an cd1a cd1an cfd cfdn vdd vss tx_clkgen_mux4

* ci copy
Xbufi cim cibm cig cign vdd vss tx_clkgen_split k=1.5
XMldi1n cigl cig vss vss sg13_lv_nmos w=1u l=0.13u $ input of the first tap on the cf side
XMldi1p cigl cig vdd vdd sg13_lv_pmos w=2u l=0.13u $ input of the first tap on the cf side
XMldi2n cignl cign vss vss sg13_lv_nmos w=1u l=0.13u $ input of the first tap on the cf side
XMldi2p cignl cign vdd vdd sg13_lv_pmos w=2u l=0.13u $ input of the first tap on the cf side
XMldi3n cidl cid vss vss sg13_lv_nmos w=0.6u l=0.13u $ makes up the larger first stage of the cf driver
XMldi3p cidl cid vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ makes up the larger first stage of the cf driver
XMldi4n cidnl cidn vss vss sg13_lv_nmos w=0.6u l=0.13u $ makes up the larger first stage of the cf driver
XMldi4p cidnl cidn vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ makes up the larger first stage of the cf driver
Xseli cig cign vss vdd vss vdd vss vdd vss vdd vss vdd cid cidn vdd vss tx_clkgen_mux4

* OUTPUT DRIVERS
Xdrvf cfd cfdn cf cfb vdd vss tx_clkgen_drive k=1.6
Xdrvi cid cidn ci cib vdd vss tx_clkgen_drive k=1

* SELECT RETIMING
* Every control flop takes its data on Q's falling edge, which opens a window of 312 ps in which
* I and Q are both low. A new select taken into s parks cf: en falls on the next fall of Q, the
* applied select follows s while Q is high, and en rises on the fall of Q after that. The line
* has drained for a whole cycle by then, and the mux gates only switch while I and Q are low,
* so cf keeps whole phases. Reset makes the flops and latches transparent, so a select held
* through reset is applied at once and cf starts as it did before the coarse delay.

* CONTROL CLOCK
* Each phase comes in one gate from qtrue2 or qcomp2, so the masters close as the slaves open.
* The ci-side Q splitter carries it, because its only other load is ci's unused Q gates.
XMcm1n cm qcomp2 x1 vss sg13_lv_nmos w=1.5u l=0.13u $ master open while Q is high or in reset
XMcm2n x1 rstbs vss vss sg13_lv_nmos w=1.5u l=0.13u $ master open while Q is high or in reset
XMcm1p cm qcomp2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ master open while Q is high or in reset
XMcm2p cm rstbs vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ master open while Q is high or in reset
XMcmb1n cmb qtrue2 vss vss sg13_lv_nmos w=0.8u l=0.13u $ complement of cm, stacked PMOS at four times the NMOS
XMcmb2n cmb rsts vss vss sg13_lv_nmos w=0.8u l=0.13u $ complement of cm, stacked PMOS at four times the NMOS
XMcmb1p x2 qtrue2 vdd vdd sg13_lv_pmos w=3u l=0.13u $ complement of cm, stacked PMOS at four times the NMOS
XMcmb2p cmb rsts x2 vdd sg13_lv_pmos w=3u l=0.13u $ complement of cm, stacked PMOS at four times the NMOS
XMcs1n cs qtrue2 x3 vss sg13_lv_nmos w=1.5u l=0.13u $ slave open while Q is low or in reset
XMcs2n x3 rstbs vss vss sg13_lv_nmos w=1.5u l=0.13u $ slave open while Q is low or in reset
XMcs1p cs qtrue2 vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ slave open while Q is low or in reset
XMcs2p cs rstbs vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ slave open while Q is low or in reset
XMcsb1n csb qcomp2 vss vss sg13_lv_nmos w=0.8u l=0.13u $ complement of cs, sized as cmb
XMcsb2n csb rsts vss vss sg13_lv_nmos w=0.8u l=0.13u $ complement of cs, sized as cmb
XMcsb1p x4 qcomp2 vdd vdd sg13_lv_pmos w=3u l=0.13u $ complement of cs, sized as cmb
XMcsb2p csb rsts x4 vdd sg13_lv_pmos w=3u l=0.13u $ complement of cs, sized as cmb

* SELECT SYNCHRONISERS
* One flop is enough: s is only compared, and its result is taken a whole cycle later.
Xselsync0 cd0 cm cmb cs csb s0 s0n vdd vss tx_clkgen_reg
Xselsync1 cd1 cm cmb cs csb s1 s1n vdd vss tx_clkgen_reg
Xselsyncq qsel cm cmb cs csb s2 s2n vdd vss tx_clkgen_reg

* CHANGE DETECT
Xeq0 s0 s0n cd0a cd0an eq0 vdd vss tx_clkgen_xnor
Xeq1 s1 s1n cd1a cd1an eq1 vdd vss tx_clkgen_xnor
Xeq2 s2 s2n sel seln eq2 vdd vss tx_clkgen_xnor
Xneq eq0 eq1 eq2 neq vdd vss tx_clkgen_nand3
Xennext en neq rstbs ennext vdd vss tx_clkgen_nand3

* APPLIED SELECT
XMld1n ldb qtrue2 x5 vss sg13_lv_nmos w=1u l=0.13u $ applied select open while Q is high and cf is parked, or in reset
XMld2n x5 enb vss vss sg13_lv_nmos w=1u l=0.13u $ applied select open while Q is high and cf is parked, or in reset
XMld3n ldb rsts vss vss sg13_lv_nmos w=0.5u l=0.13u $ reset leg
XMld1p x6 qtrue2 vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the stacked NMOS
XMld2p x6 enb vdd vdd sg13_lv_pmos w=2u l=0.13u $ twice the stacked NMOS
XMld3p ldb rsts x6 vdd sg13_lv_pmos w=2u l=0.13u $ reset leg in series
Xld ldb ld vdd vss tx_clkgen_inv

Xapp0 s0 ld ldb cd0h cd0an vdd vss tx_clkgen_hold
Xapp1 s1 ld ldb cd1h cd1an vdd vss tx_clkgen_hold
Xappq s2 ld ldb selh seln vdd vss tx_clkgen_hold
Xbuf0 cd0an cd0a vdd vss tx_clkgen_inv
Xbuf1 cd1an cd1a vdd vss tx_clkgen_inv
Xbufq seln sel vdd vss tx_clkgen_inv

* MUX ENABLES
* The two registers drive the mux gates directly, because they must settle within the 312 ps
* window after Q falls, and a gate after en left about 60 ps of it at typical.
Xennb ennext ennextb vdd vss tx_clkgen_inv
XMio1n ionnext ennextb vss vss sg13_lv_nmos w=1u l=0.13u $ I half on at the next edge if cf runs and qsel is I
XMio2n ionnext sel vss vss sg13_lv_nmos w=1u l=0.13u $ I half on at the next edge if cf runs and qsel is I
XMio1p x7 ennextb vdd vdd sg13_lv_pmos w=3u l=0.13u $ wide stack, writes the register master well before Q falls at slow
XMio2p ionnext sel x7 vdd sg13_lv_pmos w=3u l=0.13u $ wide stack, writes the register master well before Q falls at slow
XMqn1n qonnext ennextb vss vss sg13_lv_nmos w=1u l=0.13u $ Q half, copy of the I half
XMqn2n qonnext seln vss vss sg13_lv_nmos w=1u l=0.13u $ Q half, copy of the I half
XMqn1p x8 ennextb vdd vdd sg13_lv_pmos w=3u l=0.13u $ Q half, copy of the I half
XMqn2p qonnext seln x8 vdd sg13_lv_pmos w=3u l=0.13u $ Q half, copy of the I half
Xionreg ionnext cm cmb cs csb ion ionq vdd vss tx_clkgen_reg k=2
Xqonreg qonnext cm cmb cs csb qon qonq vdd vss tx_clkgen_reg k=2
XMen1n enb ion vss vss sg13_lv_nmos w=0.5u l=0.13u $ en is high while either half of the mux is on
XMen2n enb qon vss vss sg13_lv_nmos w=0.5u l=0.13u $ en is high while either half of the mux is on
XMen1p x9 ion vdd vdd sg13_lv_pmos w=2u l=0.13u $ stacked PMOS at four times the NMOS
XMen2p enb qon x9 vdd sg13_lv_pmos w=2u l=0.13u $ stacked PMOS at four times the NMOS
Xen enb en vdd vss tx_clkgen_inv
XMionbn ionb ion vss vss sg13_lv_nmos w=1.5u l=0.13u $ PMOS gates of the I half, 6 um
XMionbp ionb ion vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice the NMOS
XMqonbn qonb qon vss vss sg13_lv_nmos w=1.5u l=0.13u $ PMOS gates of the Q half, 6 um
XMqonbp qonb qon vdd vdd sg13_lv_pmos w=3u l=0.13u $ twice the NMOS

* DIVIDE BY 4 AND 8
Xdiv4 div4n ci cib rstbs rsts div4 div4n vdd vss tx_clkgen_dff
XMx1n div8 div4n div8d vss sg13_lv_nmos w=0.8u l=0.13u $ div8 xor div4, held during the 1.25 ns cycle
XMx1p div8 div4 div8d vdd sg13_lv_pmos w=1.2u l=0.13u $ div8 xor div4, held during the 1.25 ns cycle
XMx2n div8n div4 div8d vss sg13_lv_nmos w=0.8u l=0.13u $ div8 xor div4, held during the 1.25 ns cycle
XMx2p div8n div4n div8d vdd sg13_lv_pmos w=1.2u l=0.13u $ div8 xor div4, held during the 1.25 ns cycle
Xdiv8 div8d ci cib rstbs rsts div8 div8n vdd vss tx_clkgen_dff
Xsplit4 div4 div4n c4m c4bm vdd vss tx_clkgen_split k=1
Xdrv4 c4m c4bm c4 c4b vdd vss tx_clkgen_split k=3
XMc8an c8m div8n vss vss sg13_lv_nmos w=1u l=0.13u $ inverts qn, equal in delay to the c4 splitter
XMc8ap c8m div8n vdd vdd sg13_lv_pmos w=2u l=0.13u $ inverts qn, equal in delay to the c4 splitter
XMc8bn c8n c8m vss vss sg13_lv_nmos w=1u l=0.13u $ second stage, FO3 into the output inverter
XMc8bp c8n c8m vdd vdd sg13_lv_pmos w=2u l=0.13u $ second stage, FO3 into the output inverter
XMc8cn c8 c8n vss vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 8 capture latches and the RTL clock root, about 60 fF
XMc8cp c8 c8n vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3 $ 8 capture latches and the RTL clock root, about 60 fF

* WIRE LOADS
Cwck ckbuf vss 3f $ 30 um to the two latches
Cwckb ckbbuf vss 3f
Cwit itrue vss 4f $ 40 um to the mux
Cwic icomp vss 4f
Cwqt qtrue vss 4f
Cwqc qcomp vss 4f
Cwcfm cfm vss 2f
Cwcfbm cfbm vss 2f
Cwcim cim vss 2f
Cwcibm cibm vss 2f
Cwd4 div4 vss 2f
Cwd4n div4n vss 2f
.ends tx_clkgen
