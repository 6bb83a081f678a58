vreg: tx_vreg level and ripple under a switching tx_drv

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u

* CLOCK, 800 MHZ
Vck ck_src 0 PULSE(0 {vdd} 0 37.5p 37.5p 587.5p 1250p)
Vckb ckb_src 0 PULSE({vdd} 0 0 37.5p 37.5p 587.5p 1250p)
Rck ck_src ck 50
Rckb ckb_src ckb 50

* DATA, PRBS7 SPLIT INTO EVEN AND ODD BITS
Vde de_src 0 PWL(0p 0 3422.5p 0 3452.5p {vdd} 4672.5p {vdd} 4702.5p 0 7172.5p 0 7202.5p {vdd} 8422.5p {vdd} 8452.5p 0
+ 10922.5p 0 10952.5p {vdd} 13422.5p {vdd} 13452.5p 0 14672.5p 0 14702.5p {vdd} 17172.5p {vdd} 17202.5p 0 18422.5p 0
+ 18452.5p {vdd} 19672.5p {vdd} 19702.5p 0 20922.5p 0 20952.5p {vdd} 23422.5p {vdd} 23452.5p 0 24672.5p 0 24702.5p {vdd}
+ 29672.5p {vdd} 29702.5p 0 30922.5p 0 30952.5p {vdd} 33422.5p {vdd} 33452.5p 0 37172.5p 0 37202.5p {vdd})
Vdo do_src 0 PWL(0p 0 7797.5p 0 7827.5p {vdd} 9047.5p {vdd} 9077.5p 0 15297.5p 0 15327.5p {vdd} 17797.5p {vdd} 17827.5p 0
+ 22797.5p 0 22827.5p {vdd} 24047.5p {vdd} 24077.5p 0 25297.5p 0 25327.5p {vdd} 26547.5p {vdd} 26577.5p 0
+ 30297.5p 0 30327.5p {vdd} 35297.5p {vdd} 35327.5p 0 37797.5p 0 37827.5p {vdd} 39047.5p {vdd} 39077.5p 0)
Rde de_src de 50
Rdo do_src do 50
Ven en 0 {vdd}

* CURRENT SENSES
Vi_reg vdd vdd_reg 0
Vi_drv vdd vdd_drv 0
Vi_vs vs vs_drv 0

* DUT
Xbias iref vbn vbp vdd vss bias
Xvreg vbn en vs vdd_reg vss tx_vreg
Xdrv de do ck ckb en vs_drv pad vdd_drv vss tx_drv

* LOAD
Cpad pad vss 150f $ pad metal and ESD
XRload pad vss vss rppd w=40u l=7.5u b=0 $ 50 ohm termination

.control
set num_threads=1
tran 2p 40n
meas tran vs_avg avg v(vs) from=20n to=40n
meas tran vs_max max v(vs) from=20n to=40n
meas tran vs_min min v(vs) from=20n to=40n
meas tran i_vs avg i(vi_vs) from=20n to=40n
meas tran i_drv avg i(vi_drv) from=20n to=40n
meas tran i_reg avg i(vi_reg) from=20n to=40n
let vs_mv = vs_avg*1000
let ripple_mv = (vs_max - vs_min)*1000
let ivs_ma = i_vs*1000
let idrv_vdd_ma = i_drv*1000
let ireg_vdd_ma = i_reg*1000
echo "vs_mv = $&vs_mv"
echo "ripple_mv = $&ripple_mv"
echo "ivs_ma = $&ivs_ma"
echo "idrv_vdd_ma = $&idrv_vdd_ma"
echo "ireg_vdd_ma = $&ireg_vdd_ma"
.endc
.end
