.subckt spine_drv ip an vbn sp sn vdd vss

* BIAS
XMn1 pref vbn vss vss sg13_lv_nmos w=16u l=1u ng=8 $ 200 uA, four times the vbn diode
XMp1 pref pref vdd vdd sg13_lv_pmos w=10u l=0.18u ng=2 $ reference at the tail's 20 uA/um
XMp2 tail pref vdd vdd sg13_lv_pmos w=500u l=0.18u ng=100 $ 10 mA nominal, about 9 mA at its 0.35 V drop

* SWITCH PAIR
* The switches sit in their own n-well tied to the tail, so they need no body-effect headroom.
XMp3 sp an tail tail sg13_lv_pmos w=300u l=0.13u ng=60 $ 9 mA at about 0.75 V source-gate
XMp4 sn ip tail tail sg13_lv_pmos w=300u l=0.13u ng=60 $ matched to XMp3

* WIRE LOADS
Ctail tail vss 20f
.ends spine_drv
