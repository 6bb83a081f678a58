.subckt spine_drv ip an vbn sp sn vdd vss

* BIAS
XMn1 pref vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 $ 200 uA, four times the vbn diode
XMp1 pref pref vdd vdd sg13_lv_pmos w=10u l=0.18u ng=2 $ reference at the tail's 20 uA/um
XMp2 tail pref vdd vdd sg13_lv_pmos w=680u l=0.18u ng=136 $ 11.5 mA at typical, 0.35 V at the far tap at slow

* SWITCH PAIR
* The switches sit in their own n-well tied to the tail, so they need no body-effect headroom.
* They are the whole load of clk_rx, so they are kept narrow and the tail made wider instead.
XMp3 sp an tail tail sg13_lv_pmos w=200u l=0.13u ng=40 $ two thirds of the gate at 300 um, 180 did not steer fully at 105 C
XMp4 sn ip tail tail sg13_lv_pmos w=200u l=0.13u ng=40 $ matched to XMp3

* WIRE LOADS
Ctail tail vss 20f
.ends spine_drv
