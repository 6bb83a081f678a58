.include cells/top/clock_front.sp

.subckt clock_path padp padn vbn k0_1 k1_1 k2_1 k3_1 k4_1 k0_2 k1_2 k2_2 k3_2 k4_2 k0_3 k1_3 k2_3
+ k3_3 k4_3 k0_4 k1_4 k2_4 k3_4 k4_4 k0_5 k1_5 k2_5 k3_5 k4_5 k0_6 k1_6 k2_6 k3_6 k4_6 k0_7 k1_7
+ k2_7 k3_7 k4_7 k0_8 k1_8 k2_8 k3_8 k4_8 k0_9 k1_9 k2_9 k3_9 k4_9 k0_10 k1_10 k2_10 k3_10 k4_10
+ k0_11 k1_11 k2_11 k3_11 k4_11 k0_12 k1_12 k2_12 k3_12 k4_12 k0_13 k1_13 k2_13 k3_13 k4_13 k0_14
+ k1_14 k2_14 k3_14 k4_14 k0_15 k1_15 k2_15 k3_15 k4_15 k0_16 k1_16 k2_16 k3_16 k4_16 ck1 ckb1
+ ck2 ckb2 ck3 ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11
+ ck12 ckb12 ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16 vdd vddb vss

* RECEIVER, SPINE DRIVER AND SPINE
Xfront padp padn vbn p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12
+ p13 n13 p14 n14 p15 n15 p16 n16 vdd vss clock_front

* BIT CLOCK BUFFERS
Xbuf1 p1 n1 k0_1 k1_1 k2_1 k3_1 k4_1 vbn ck1 ckb1 vddb vss bit_clkbuf
Xbuf2 p2 n2 k0_2 k1_2 k2_2 k3_2 k4_2 vbn ck2 ckb2 vddb vss bit_clkbuf
Xbuf3 p3 n3 k0_3 k1_3 k2_3 k3_3 k4_3 vbn ck3 ckb3 vddb vss bit_clkbuf
Xbuf4 p4 n4 k0_4 k1_4 k2_4 k3_4 k4_4 vbn ck4 ckb4 vddb vss bit_clkbuf
Xbuf5 p5 n5 k0_5 k1_5 k2_5 k3_5 k4_5 vbn ck5 ckb5 vddb vss bit_clkbuf
Xbuf6 p6 n6 k0_6 k1_6 k2_6 k3_6 k4_6 vbn ck6 ckb6 vddb vss bit_clkbuf
Xbuf7 p7 n7 k0_7 k1_7 k2_7 k3_7 k4_7 vbn ck7 ckb7 vddb vss bit_clkbuf
Xbuf8 p8 n8 k0_8 k1_8 k2_8 k3_8 k4_8 vbn ck8 ckb8 vddb vss bit_clkbuf
Xbuf9 p9 n9 k0_9 k1_9 k2_9 k3_9 k4_9 vbn ck9 ckb9 vddb vss bit_clkbuf
Xbuf10 p10 n10 k0_10 k1_10 k2_10 k3_10 k4_10 vbn ck10 ckb10 vddb vss bit_clkbuf
Xbuf11 p11 n11 k0_11 k1_11 k2_11 k3_11 k4_11 vbn ck11 ckb11 vddb vss bit_clkbuf
Xbuf12 p12 n12 k0_12 k1_12 k2_12 k3_12 k4_12 vbn ck12 ckb12 vddb vss bit_clkbuf
Xbuf13 p13 n13 k0_13 k1_13 k2_13 k3_13 k4_13 vbn ck13 ckb13 vddb vss bit_clkbuf
Xbuf14 p14 n14 k0_14 k1_14 k2_14 k3_14 k4_14 vbn ck14 ckb14 vddb vss bit_clkbuf
Xbuf15 p15 n15 k0_15 k1_15 k2_15 k3_15 k4_15 vbn ck15 ckb15 vddb vss bit_clkbuf
Xbuf16 p16 n16 k0_16 k1_16 k2_16 k3_16 k4_16 vbn ck16 ckb16 vddb vss bit_clkbuf

* CODE LINES
* The register block sits at the driver end of the spine, so a tap's code lines grow by 62.5 um a
* tap. The codes are static.
Ck0_1 k0_1 vss 6.25f $ 62.5 um
Ck1_1 k1_1 vss 6.25f
Ck2_1 k2_1 vss 6.25f
Ck3_1 k3_1 vss 6.25f
Ck4_1 k4_1 vss 6.25f
Ck0_2 k0_2 vss 12.5f $ 125 um
Ck1_2 k1_2 vss 12.5f
Ck2_2 k2_2 vss 12.5f
Ck3_2 k3_2 vss 12.5f
Ck4_2 k4_2 vss 12.5f
Ck0_3 k0_3 vss 18.75f $ 187.5 um
Ck1_3 k1_3 vss 18.75f
Ck2_3 k2_3 vss 18.75f
Ck3_3 k3_3 vss 18.75f
Ck4_3 k4_3 vss 18.75f
Ck0_4 k0_4 vss 25f $ 250 um
Ck1_4 k1_4 vss 25f
Ck2_4 k2_4 vss 25f
Ck3_4 k3_4 vss 25f
Ck4_4 k4_4 vss 25f
Ck0_5 k0_5 vss 31.25f $ 312.5 um
Ck1_5 k1_5 vss 31.25f
Ck2_5 k2_5 vss 31.25f
Ck3_5 k3_5 vss 31.25f
Ck4_5 k4_5 vss 31.25f
Ck0_6 k0_6 vss 37.5f $ 375 um
Ck1_6 k1_6 vss 37.5f
Ck2_6 k2_6 vss 37.5f
Ck3_6 k3_6 vss 37.5f
Ck4_6 k4_6 vss 37.5f
Ck0_7 k0_7 vss 43.75f $ 437.5 um
Ck1_7 k1_7 vss 43.75f
Ck2_7 k2_7 vss 43.75f
Ck3_7 k3_7 vss 43.75f
Ck4_7 k4_7 vss 43.75f
Ck0_8 k0_8 vss 50f $ 500 um
Ck1_8 k1_8 vss 50f
Ck2_8 k2_8 vss 50f
Ck3_8 k3_8 vss 50f
Ck4_8 k4_8 vss 50f
Ck0_9 k0_9 vss 56.25f $ 562.5 um
Ck1_9 k1_9 vss 56.25f
Ck2_9 k2_9 vss 56.25f
Ck3_9 k3_9 vss 56.25f
Ck4_9 k4_9 vss 56.25f
Ck0_10 k0_10 vss 62.5f $ 625 um
Ck1_10 k1_10 vss 62.5f
Ck2_10 k2_10 vss 62.5f
Ck3_10 k3_10 vss 62.5f
Ck4_10 k4_10 vss 62.5f
Ck0_11 k0_11 vss 68.75f $ 687.5 um
Ck1_11 k1_11 vss 68.75f
Ck2_11 k2_11 vss 68.75f
Ck3_11 k3_11 vss 68.75f
Ck4_11 k4_11 vss 68.75f
Ck0_12 k0_12 vss 75f $ 750 um
Ck1_12 k1_12 vss 75f
Ck2_12 k2_12 vss 75f
Ck3_12 k3_12 vss 75f
Ck4_12 k4_12 vss 75f
Ck0_13 k0_13 vss 81.25f $ 812.5 um
Ck1_13 k1_13 vss 81.25f
Ck2_13 k2_13 vss 81.25f
Ck3_13 k3_13 vss 81.25f
Ck4_13 k4_13 vss 81.25f
Ck0_14 k0_14 vss 87.5f $ 875 um
Ck1_14 k1_14 vss 87.5f
Ck2_14 k2_14 vss 87.5f
Ck3_14 k3_14 vss 87.5f
Ck4_14 k4_14 vss 87.5f
Ck0_15 k0_15 vss 93.75f $ 937.5 um
Ck1_15 k1_15 vss 93.75f
Ck2_15 k2_15 vss 93.75f
Ck3_15 k3_15 vss 93.75f
Ck4_15 k4_15 vss 93.75f
Ck0_16 k0_16 vss 100f $ 1000 um
Ck1_16 k1_16 vss 100f
Ck2_16 k2_16 vss 100f
Ck3_16 k3_16 vss 100f
Ck4_16 k4_16 vss 100f
.ends clock_path
