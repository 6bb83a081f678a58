* Stands for the clock pins of one bit (two samplers and rx_deser): the MIM size delays ck as a
* whole bit does at typical, and the bits around the victim then cost no devices.
.subckt bit_load ck ckb vss
XCck ck vss cap_cmim w=3.5u l=3.5u $ about 18 fF
XCckb ckb vss cap_cmim w=3.5u l=3.5u $ about 18 fF
.ends bit_load
