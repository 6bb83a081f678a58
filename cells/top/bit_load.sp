* Stands for the clock pins of one bit (two samplers and rx_deser): the MIM size delays ck as a
* whole bit does at typical, and the bits around the victim then cost no devices.
.subckt bit_load ck ckb vss
XCck ck vss cap_cmim w=3.1u l=3.1u $ about 14 fF
XCckb ckb vss cap_cmim w=3.1u l=3.1u $ about 14 fF
.ends bit_load
