* A known answer for the wiring bench: two small cells with made-up wiring.
* rx_sampler: xa 4 + 1.5 + 0.5 = 6 fF, xb 7 + 1.5 = 8.5 fF, tail 2 fF + 1 fF = 3 fF,
* oa 0.5 fF, ob 2.5 fF; three devices.
* bit_clkbuf: ap 11 fF, am 12 fF, cp 13 fF, cm 14 fF; two devices.
.subckt rx_sampler inp inn ck q qb vdd vss
X0 xa inp tail vdd sg13_lv_pmos w=2u l=0.13u
X1 xb inn tail vdd sg13_lv_pmos w=2u l=0.13u
X2 tail vss vdd vdd sg13_lv_pmos w=1u
+ l=0.13u
Cw0 xa vss 4f
Cw1 xa xb 1.5e-15
Cw2 xb vss 0.007p
Cw3 tail vss 2f
Cw4 tail ck 1e-15
Cw5 oa xa 0.5f
Cw6 ob vss 2.5f
.ends rx_sampler
.subckt bit_clkbuf ip an ck ckb vdd vss
X0 am ip tail vdd sg13_lv_pmos w=8u l=0.13u
X1 ap an tail vdd sg13_lv_pmos w=8u l=0.13u
Cw0 ap vss 11f
Cw1 am vss 12f
Cw2 cp vss 13f
Cw3 cm vss 14f
.ends bit_clkbuf
