.subckt tx_vreg vbn en vs vdd vss

* ENABLE
XMen_n enb en vss vss sg13_lv_nmos w=1u l=0.13u $ minimum inverter, static control
XMen_p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u $ minimum inverter, static control

* LOCAL MIRROR
XMn_in pd vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 50 uA copy of vbn
XMp_d pd pd vdd vdd sg13_lv_pmos w=12u l=1u ng=4 $ local PMOS diode at 50 uA
XMp_ref g pd vdd vdd sg13_lv_pmos w=12u l=1u ng=4 $ 50 uA into the reference branch

* REFERENCE
XM1r g g r vss sg13_lv_nmos w=20u l=0.5u ng=4 $ replica of XM1 at equal current density, shifts vs up by one vgs
XRref r vss vss rppd w=1u l=17.3u b=0 $ 4.5 kohm sets vs = 0.225 V at 50 uA

* FOLLOWER
XM1 x g vs vss sg13_lv_nmos w=120u l=0.5u ng=24 $ six times XM1r at 300 uA, so vs tracks r
XM2 vs x vdd vdd sg13_lv_pmos w=120u l=0.13u ng=24 $ pass device, 2.3 mA at about 0.55 V vsg
XMbleed vs vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 50 uA sink holds vs near 0.3 V if the driver stops

* FOLLOWER LOAD
XRx vdd x vss rppd w=1u l=7.7u b=0 $ 2 kohm passes 300 uA at 0.6 V vsg of XM2 and keeps the pole at x past unity gain

* DECOUPLING
XCd1 vs vss cap_cmim w=182.6u l=182.6u $ four 50 pF units hold ripple under 10 mV at 2.25 mA
XCd2 vs vss cap_cmim w=182.6u l=182.6u
XCd3 vs vss cap_cmim w=182.6u l=182.6u
XCd4 vs vss cap_cmim w=182.6u l=182.6u

* DISABLE
XMoff_g g enb vss vss sg13_lv_nmos w=2u l=0.13u $ parks the reference so XM1 stays off
XMoff_x x en vdd vdd sg13_lv_pmos w=4u l=0.13u $ shuts the pass device
XMoff_s vs enb vss vss sg13_lv_nmos w=20u l=0.13u $ pulls vs to 0 V, drains 200 pF in a few ns

* WIRE LOADS
Cwx x vss 30f
Cwg g vss 10f
Cwvs vs vss 200f
.ends tx_vreg
