.subckt rx_bit pad ck ckb q4 te0 te1 te2 te3 te4 te5 to0 to1 to2 to3 to4 to5 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss
Xpad pad vdd vss io_pad
Xterm pad vss rx_term
Xeven pad vss ck te0 te1 te2 te3 te4 te5 qe qeb vdd vss rx_sampler
Xodd pad vss ckb to0 to1 to2 to3 to4 to5 qo qob vdd vss rx_sampler
Xdeser qe qo ck ckb q4 r0 r1 r2 r3 r4 r5 r6 r7 vdd vss rx_deser

* WIRE LOADS
Cpad pad vss 5f $ 50 um from pad to the two samplers
Cqe qe vss 3f
Cqo qo vss 3f
.ends rx_bit
