.subckt tx_ser_latch d en enb q vdd vss
XMtn d en s vss sg13_lv_nmos w=0.5u l=0.13u $ open while c8 is high, 2.5 ns to settle
XMtp d enb s vdd sg13_lv_pmos w=0.75u l=0.13u $ open while c8 is high, 2.5 ns to settle
XMan sn s vss vss sg13_lv_nmos w=0.5u l=0.13u $ internal node, one gate of load
XMap sn s vdd vdd sg13_lv_pmos w=0.75u l=0.13u $ internal node, one gate of load
XMbn q sn vss vss sg13_lv_nmos w=0.8u l=0.13u $ drives a mux gate and 10 um of route
XMbp q sn vdd vdd sg13_lv_pmos w=1.2u l=0.13u $ drives a mux gate and 10 um of route
XMkn q enb s vss sg13_lv_nmos w=0.3u l=0.13u $ keeper gate, open while c8 is low
XMkp q en s vdd sg13_lv_pmos w=0.45u l=0.13u $ keeper gate, open while c8 is low
.ends tx_ser_latch

.subckt tx_ser_dff d clk clkb q vdd vss

* MASTER
XMt1n d clkb ma vss sg13_lv_nmos w=0.6u l=0.13u $ input gate, open while clk is low
XMt1p d clk ma vdd sg13_lv_pmos w=0.9u l=0.13u $ input gate, open while clk is low
XMan mb ma vss vss sg13_lv_nmos w=0.6u l=0.13u $ one gate pair of load, 625 ps half cycle
XMap mb ma vdd vdd sg13_lv_pmos w=0.9u l=0.13u $ one gate pair of load, 625 ps half cycle
XMfn mf mb vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper inverter, minimum drive
XMfp mf mb vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ keeper inverter, minimum drive
XMt2n mf clk ma vss sg13_lv_nmos w=0.3u l=0.13u $ keeper gate, open while clk is high
XMt2p mf clkb ma vdd sg13_lv_pmos w=0.45u l=0.13u $ keeper gate, open while clk is high

* SLAVE
XMt3n mb clk sa vss sg13_lv_nmos w=0.6u l=0.13u $ transfer gate, open while clk is high
XMt3p mb clkb sa vdd sg13_lv_pmos w=0.9u l=0.13u $ transfer gate, open while clk is high
XMon q sa vss vss sg13_lv_nmos w=1u l=0.13u $ drives the next mux and up to 40 um to tx_drv
XMop q sa vdd vdd sg13_lv_pmos w=1.5u l=0.13u $ drives the next mux and up to 40 um to tx_drv
XMgn sf q vss vss sg13_lv_nmos w=0.3u l=0.13u $ keeper inverter, minimum drive
XMgp sf q vdd vdd sg13_lv_pmos w=0.45u l=0.13u $ keeper inverter, minimum drive
XMt4n sf clkb sa vss sg13_lv_nmos w=0.3u l=0.13u $ keeper gate, open while clk is low
XMt4p sf clk sa vdd sg13_lv_pmos w=0.45u l=0.13u $ keeper gate, open while clk is low
.ends tx_ser_dff

.subckt tx_ser_mux a b sel seln y vdd vss
XMan a sel y vss sg13_lv_nmos w=0.6u l=0.13u $ passes a while sel is high
XMap a seln y vdd sg13_lv_pmos w=0.9u l=0.13u $ passes a while sel is high
XMbn b seln y vss sg13_lv_nmos w=0.6u l=0.13u $ passes b while sel is low
XMbp b sel y vdd sg13_lv_pmos w=0.9u l=0.13u $ passes b while sel is low
.ends tx_ser_mux

.subckt tx_ser d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 de do vdd vss

* CAPTURE ON C8 FALLING
XMc8n c8n c8 vss vss sg13_lv_nmos w=2u l=0.13u $ eight latch gate pairs, about 20 fF
XMc8p c8n c8 vdd vdd sg13_lv_pmos w=4u l=0.13u $ eight latch gate pairs, about 20 fF
Xcap0 d0 c8 c8n r0 vdd vss tx_ser_latch
Xcap1 d1 c8 c8n r1 vdd vss tx_ser_latch
Xcap2 d2 c8 c8n r2 vdd vss tx_ser_latch
Xcap3 d3 c8 c8n r3 vdd vss tx_ser_latch
Xcap4 d4 c8 c8n r4 vdd vss tx_ser_latch
Xcap5 d5 c8 c8n r5 vdd vss tx_ser_latch
Xcap6 d6 c8 c8n r6 vdd vss tx_ser_latch
Xcap7 d7 c8 c8n r7 vdd vss tx_ser_latch

* LOAD SELECT
* load is high for the ci cycle after c8 falls, while the captured word is still held.
* loadn comes from the complementary pair rather than an inverter, so the two edges line up.
XMl1n load c4 vss vss sg13_lv_nmos w=1u l=0.13u $ NOR of c4 and c8, drives six mux gate pairs
XMl2n load c8 vss vss sg13_lv_nmos w=1u l=0.13u $ NOR of c4 and c8, drives six mux gate pairs
XMl1p load c4 x1 vdd sg13_lv_pmos w=4u l=0.13u $ stacked pair, rise matched to the 1u pull-down
XMl2p x1 c8 vdd vdd sg13_lv_pmos w=4u l=0.13u $ stacked pair, rise matched to the 1u pull-down
XMm1n loadn c4b x2 vss sg13_lv_nmos w=2u l=0.13u $ NAND of c4b and c8n, stacked pair
XMm2n x2 c8n vss vss sg13_lv_nmos w=2u l=0.13u $ NAND of c4b and c8n, stacked pair
XMm1p loadn c4b vdd vdd sg13_lv_pmos w=2u l=0.13u $ equal to the NOR pull-up strength
XMm2p loadn c8n vdd vdd sg13_lv_pmos w=2u l=0.13u $ equal to the NOR pull-up strength

* EVEN SHIFT REGISTER (d0 d2 d4 d6)
Xme0 r0 e1 load loadn me0 vdd vss tx_ser_mux
Xme1 r2 e2 load loadn me1 vdd vss tx_ser_mux
Xme2 r4 e3 load loadn me2 vdd vss tx_ser_mux
Xfe0 me0 ci cib e0 vdd vss tx_ser_dff
Xfe1 me1 ci cib e1 vdd vss tx_ser_dff
Xfe2 me2 ci cib e2 vdd vss tx_ser_dff
Xfe3 r6 ci cib e3 vdd vss tx_ser_dff

* ODD SHIFT REGISTER (d1 d3 d5 d7)
Xmo0 r1 o1 load loadn mo0 vdd vss tx_ser_mux
Xmo1 r3 o2 load loadn mo1 vdd vss tx_ser_mux
Xmo2 r5 o3 load loadn mo2 vdd vss tx_ser_mux
Xfo0 mo0 ci cib o0 vdd vss tx_ser_dff
Xfo1 mo1 ci cib o1 vdd vss tx_ser_dff
Xfo2 mo2 ci cib o2 vdd vss tx_ser_dff
Xfo3 r7 ci cib o3 vdd vss tx_ser_dff

* OUTPUT RETIMING
* de is retimed on the falling edge of ci and do on the rising edge, so each changes only
* in the half cycle in which tx_drv is not showing it.
Xfde e0 cib ci de vdd vss tx_ser_dff
Xfdo o0 ci cib do vdd vss tx_ser_dff

* WIRE LOADS
Cwc8n c8n vss 6f $ 60 um along the latch row
Cwload load vss 6f $ 60 um along the flop row
Cwloadn loadn vss 6f
.ends tx_ser
