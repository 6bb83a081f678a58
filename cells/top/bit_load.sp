* Stands for the clock pins of one bit (two samplers and rx_deser), so the bits around the victim
* cost no devices. It is lighter than a whole bit: in the spine bench at typical, bit_load in place
* of the whole bits at taps 1, 8 and 16 reads ck 1.4 ps early and the far-tap duty 0.2 points low.
* At slow it reads ck 6 to 8 ps late against the real pins, because the samplers' clock gates load
* ck little until it passes their threshold.
.subckt bit_load ck ckb vss
XCck ck vss cap_cmim w=3.1u l=3.1u $ about 14 fF
XCckb ckb vss cap_cmim w=3.1u l=3.1u $ about 14 fF
.ends bit_load
