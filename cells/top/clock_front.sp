.subckt clock_front padp padn vbn p1 n1 p2 n2 p3 n3 p4 n4 p5 n5 p6 n6 p7 n7 p8 n8 p9 n9 p10 n10 p11 n11 p12 n12 p13 n13 p14 n14 p15 n15 p16 n16 vdd vss

* PADS
Xpadp padp vdd vss io_pad
Xpadn padn vdd vss io_pad
Xtermp padp vss rx_term
Xtermn padn vss rx_term

* RECEIVER AND SPINE DRIVER
Xrx padp padn vbn op on vdd vss clk_rx
Xdrv op on vbn sp sn vdd vss spine_drv

* SPINE
Xspine sp sn p1 p2 p3 p4 p5 p6 p7 p8 p9 p10 p11 p12 p13 p14 p15 p16 n1 n2 n3 n4 n5 n6 n7 n8 n9 n10 n11 n12 n13 n14 n15 n16 vss spine

* WIRE LOADS
Cpadp padp vss 6f $ 60 um from pad to receiver
Cpadn padn vss 6f
Cop op vss 4f $ 40 um from receiver to driver
Con on vss 4f
Cvbn vbn vss 100f $ 1 mm along the spine

* TAP STUBS
Cp1 p1 vss 2f $ 20 um from tap to buffer
Cp2 p2 vss 2f
Cp3 p3 vss 2f
Cp4 p4 vss 2f
Cp5 p5 vss 2f
Cp6 p6 vss 2f
Cp7 p7 vss 2f
Cp8 p8 vss 2f
Cp9 p9 vss 2f
Cp10 p10 vss 2f
Cp11 p11 vss 2f
Cp12 p12 vss 2f
Cp13 p13 vss 2f
Cp14 p14 vss 2f
Cp15 p15 vss 2f
Cp16 p16 vss 2f
Cn1 n1 vss 2f
Cn2 n2 vss 2f
Cn3 n3 vss 2f
Cn4 n4 vss 2f
Cn5 n5 vss 2f
Cn6 n6 vss 2f
Cn7 n7 vss 2f
Cn8 n8 vss 2f
Cn9 n9 vss 2f
Cn10 n10 vss 2f
Cn11 n11 vss 2f
Cn12 n12 vss 2f
Cn13 n13 vss 2f
Cn14 n14 vss 2f
Cn15 n15 vss 2f
Cn16 n16 vss 2f
.ends clock_front
