.subckt spine_drv ip an vbn sp sn vdd vss

* BIAS
XMn1 pref vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 $ 200 uA, four times the vbn diode
XMp1 pref pref vdd vdd sg13_lv_pmos w=10u l=0.18u ng=2 $ reference at the tail's 20 uA/um
XMp2 tail pref vdd vdd sg13_lv_pmos w=680u l=0.18u ng=136 $ 11.5 mA at typical, 0.3 V at the far tap at slow

* SWITCH PAIR
* The switches sit in their own n-well tied to the tail, so they need no body-effect headroom.
* They are the whole load of clk_rx, so they are kept narrow and the tail made wider instead.
XMp3 sp an tail tail sg13_lv_pmos w=180u l=0.13u ng=36 $ 0.6 of the gate at 300 um, 12 ps off clk_rx
XMp4 sn ip tail tail sg13_lv_pmos w=180u l=0.13u ng=36 $ matched to XMp3

* WIRE LOADS
Ctail tail vss 20f
.ends spine_drv
