* The clock pins of one bit on a quiet pad, for benches that read ck at a tap and not the data.
* Of rx_deser only the first two inverters of each shift clock chain are kept, at its sizes.

.subckt bit_clock_pins pad ck ckb te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 vdd vss

* PAD
Xpad pad vdd vss io_pad
Xterm pad vss rx_term
Cpad pad vss 5f $ 50 um from pad to the two samplers

* SAMPLERS
Xeven pad vss ck te0 te1 te2 te3 te4 te5 qe qeb vdd vss rx_sampler
Xodd pad vss ckb to0 to1 to2 to3 to4 to5 qo qob vdd vss rx_sampler
Cqe qe vss 3f
Cqo qo vss 3f

* DESER SHIFT CLOCKS
XMshift1n shift_a ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the only deser gates on ck
XMshift1p shift_a ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMshift2n shift_b shift_a vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 $ load of the first stage, so its Miller charge on ck is the deser's
XMshift2p shift_b shift_a vdd vdd sg13_lv_pmos w=1.6u l=0.25u ng=1
XMshiftb1n shiftb_a ckb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ the only deser gates on ckb
XMshiftb1p shiftb_a ckb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
XMshiftb2n shiftb_b shiftb_a vss vss sg13_lv_nmos w=0.5u l=0.25u ng=1 $ as shift2
XMshiftb2p shiftb_b shiftb_a vdd vdd sg13_lv_pmos w=1.6u l=0.25u ng=1
.ends bit_clock_pins
