* Stands for the clock pins of one bit (two samplers and rx_deser), so the bits around the victim
* cost no devices. In the spine bench at typical, against the three taps with whole bits, 14 fF a
* phase read the other taps' ck about 15 ps early and 47 fF (the charge that the extracted pins
* draw over an ideal 50 ps edge) 13 ps late, so each capacitor takes the 31 fF between them.
.subckt bit_load ck ckb vss
XCck ck vss cap_cmim w=4.5u l=4.5u $ about 31 fF
XCckb ckb vss cap_cmim w=4.5u l=4.5u $ about 31 fF
.ends bit_load
