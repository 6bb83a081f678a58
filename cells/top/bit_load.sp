* Stands for the clock pins of one bit (two samplers and rx_deser), so the bits around the victim
* cost no devices. In the spine bench at typical, against the three taps with whole bits on the
* hand-drawn samplers, 17.4 fF a phase read the other taps' ck 2.9 ps early and 20.6 fF 0.3 ps
* early (taps 2, 7 and 9 against taps 1 and 8), so each capacitor takes about 21 fF.
.subckt bit_load ck ckb vss
XCck ck vss cap_cmim w=3.7u l=3.7u $ about 21 fF
XCckb ckb vss cap_cmim w=3.7u l=3.7u $ about 21 fF
.ends bit_load
