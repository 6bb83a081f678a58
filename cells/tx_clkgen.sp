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

.subckt tx_clkgen_mux it ic qt qc sel seln yt yc vdd vss
XMitn it seln yt vss sg13_lv_nmos w=2u l=0.13u $ about 250 ohm into the 1u/2u driver input
XMitp it sel yt vdd sg13_lv_pmos w=3u l=0.13u $ about 250 ohm into the 1u/2u driver input
XMicn ic seln yc vss sg13_lv_nmos w=2u l=0.13u $ same as the true side
XMicp ic sel yc vdd sg13_lv_pmos w=3u l=0.13u $ same as the true side
XMqtn qt sel yt vss sg13_lv_nmos w=2u l=0.13u $ Q gates equal to I gates, so both settings see one path
XMqtp qt seln yt vdd sg13_lv_pmos w=3u l=0.13u $ Q gates equal to I gates, so both settings see one path
XMqcn qc sel yc vss sg13_lv_nmos w=2u l=0.13u $ same as the true side
XMqcp qc seln yc vdd sg13_lv_pmos w=3u l=0.13u $ same as the true side
.ends tx_clkgen_mux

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

* SELECT
XMsn seln qsel vss vss sg13_lv_nmos w=1u l=0.13u $ static, mux gates only
XMsp seln qsel vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, mux gates only
XMs2n sel seln vss vss sg13_lv_nmos w=1u l=0.13u $ static, mux gates only
XMs2p sel seln vdd vdd sg13_lv_pmos w=2u l=0.13u $ static, mux gates only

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
* ci passes a copy of the mux held on I, so it leaves with cf. Each mux has its own pair of
* splitters, so the selected phase sees the same load whichever way qsel is set.
Xmuxf itrue icomp qtrue qcomp sel seln cfm cfbm vdd vss tx_clkgen_mux
Xmuxi itrue2 icomp2 qtrue2 qcomp2 vss vdd cim cibm vdd vss tx_clkgen_mux

* OUTPUT DRIVERS
Xdrvf cfm cfbm cf cfb vdd vss tx_clkgen_drive k=1.6
Xdrvi cim cibm ci cib vdd vss tx_clkgen_drive k=1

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
