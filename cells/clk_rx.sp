.subckt clk_rx ip an vbn op on vdd vss

* BIAS
XMn1 pref vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 100 uA, twice the vbn diode
XMp1 pref pref vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 $ reference at the tail's 25 uA/um
XMp2 tail pref vdd vdd sg13_lv_pmos w=200u l=0.18u ng=50 $ 5 mA tail, 50x the reference

* INPUT PAIR
* The pair's n-well is tied to vdd rather than to the tail. Body effect lifts the tail by about
* 60 mV, which keeps the on side out of deep triode at the high output level with fast devices
* at 105 C.
XMp3 op an tail vdd sg13_lv_pmos w=300u l=0.13u ng=60 $ 8 uA/um, steers the tail on 0.2 V
XMp4 on ip tail vdd sg13_lv_pmos w=300u l=0.13u ng=60 $ matched to XMp3

* LOADS
XR1 op vss vss rppd w=4u l=1.36u b=0 $ 103 ohm, 0.5 V full swing at 5 mA
XR2 on vss vss rppd w=4u l=1.36u b=0 $ matched to XR1

* WIRE LOADS
Ctail tail vss 10f
Cop op vss 3f
Con on vss 3f
.ends clk_rx
