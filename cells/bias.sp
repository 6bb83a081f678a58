.subckt bias iref vbn vbp vdd vss

* INPUT MIRROR
XMn0 iref iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ takes the 50 uA reference
XMn1 vbp iref vss vss sg13_lv_nmos w=4u l=1u ng=2 $ 1:1 copy into the PMOS diode

* PMOS REFERENCE
XMp0 vbp vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4 $ vbp diode at 50 uA, copied by other blocks
XMp1 vbn vbp vdd vdd sg13_lv_pmos w=12u l=1u ng=4 $ 1:1 copy feeding the vbn diode

* NMOS REFERENCE
XMn2 vbn vbn vss vss sg13_lv_nmos w=4u l=1u ng=2 $ vbn diode at 50 uA, copied by other blocks

* FILTER CAPS
XCn vbn vss cap_cmim w=10u l=10u $ 150 fF keeps switching noise off vbn
XCp vdd vbp cap_cmim w=10u l=10u $ 150 fF ties vbp to vdd at high frequency

* WIRE LOADS
Cwn vbn vss 20f
Cwp vbp vss 20f
.ends bias
