.subckt clk_rx ip an vbn op on vdd vss

* BIAS
XMn1 pref vbn vss vss sg13_lv_nmos w=8u l=1u ng=4 $ 100 uA, twice the vbn diode
XMp1 pref pref vdd vdd sg13_lv_pmos w=4u l=0.18u ng=1 $ reference at the tail's 25 uA/um
XMp2 tail pref vdd vdd sg13_lv_pmos w=160u l=0.18u ng=40 $ 4 mA tail, 40x the reference

* INPUT PAIR
* The pair's n-well is tied to the tail to remove body effect. With the gates near 0 V this
* leaves the tail source about 0.6 V of headroom.
XMp3 op an tail tail sg13_lv_pmos w=200u l=0.13u ng=40 $ 10 uA/um, steers most of the tail on 0.2 V
XMp4 on ip tail tail sg13_lv_pmos w=200u l=0.13u ng=40 $ matched to XMp3

* LOADS
XR1 op vss vss rppd w=4u l=1.7u b=0 $ 125 ohm, 0.5 V full swing at 4 mA
XR2 on vss vss rppd w=4u l=1.7u b=0 $ matched to XR1

* WIRE LOADS
Ctail tail vss 10f
Cop op vss 3f
Con on vss 3f
.ends clk_rx
