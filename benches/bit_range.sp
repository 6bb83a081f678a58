bit_range: the drawn bit_clkbuf's delay from its input to ck at codes 0 and 31, with its two samplers

* The drawn cells alone (signoff/bit_clock.toml): a spine tap's pair drives bit_clkbuf, which
* clocks both samplers. The code holds 0 for eight clock cycles, then steps to 31 and holds eight
* more; each delay is read on the last cycle of its code, where it is within 0.2 ps of settled
* (deskew bench's sweep). The range at ck is the difference.

.param unit=625p
.csparam unit={unit}

* SUPPLY AND BIAS
* The drawn configuration holds the drawn cells alone, so vbn comes from a diode like the bias
* block's own vbn diode, at its 50 uA and with its filter capacitor.
Vdd vdd 0 {vdd}
Iref vdd vbn 50u
XMref vbn vbn 0 0 sg13_lv_nmos w=4u l=1u ng=2
XCref vbn 0 cap_cmim w=10u l=10u

* SPINE TAP
* The pair starts balanced at mid swing, as in the deskew bench; rising crossings fall at
* 0.225 ns + n*2*unit.
Vsp sp 0 PWL(0 0.155 0.2n 0.155 0.25n 0.31 {0.2n+unit} 0.31 {0.25n+unit} 0 {0.2n+2*unit} 0 {0.25n+2*unit} 0.31) r=0.25n
Vsn sn 0 PWL(0 0.155 0.2n 0.155 0.25n 0 {0.2n+unit} 0 {0.25n+unit} 0.31 {0.2n+2*unit} 0.31 {0.25n+2*unit} 0) r=0.25n
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
* Every code bit steps from 0 to 1 together, 175 ps after the falling input crossing that ends
* the eighth cycle, through the 1 kohm of a logic output.
.param tstep={0.4n+unit+16*unit}
.csparam tstep={tstep}
Vk ks 0 PWL(0 0 {tstep} 0 {tstep+20p} {vdd})
Rk0 ks k0 1k
Rk1 ks k1 1k
Rk2 ks k2 1k
Rk3 ks k3 1k
Rk4 ks k4 1k

Xdut ip an k0 k1 k2 k3 k4 vbn ck ckb vdd 0 bit_clkbuf

* SAMPLERS AND DESER LOAD
* Both samplers at trim code 32 on a small DC input; rx_deser's clock pins as 20 fF a phase.
Vt5 t5 0 {vdd}
Vin din 0 5m
Xeven din 0 ck 0 0 0 0 0 t5 qe qeb vdd 0 rx_sampler
Xodd din 0 ckb 0 0 0 0 0 t5 qo qob vdd 0 rx_sampler
Cdck ck 0 20f
Cdckb ckb 0 20f

.csparam half={vdd/2}

.control
set num_threads=1
save v(ip) v(an) v(ck)
let final = tstep + 16*unit + 325e-12
tran 20p $&final
* the last rising input crossing of each code, and ck's next rise
let t0 = tstep - 175e-12 - unit - 300e-12
let t1 = final - 325e-12 - unit - 300e-12
meas tran tin0 when v(ip)=v(an) rise=1 td=$&t0
meas tran tck0 when v(ck)=$&half rise=1 td=$&tin0
meas tran tin31 when v(ip)=v(an) rise=1 td=$&t1
meas tran tck31 when v(ck)=$&half rise=1 td=$&tin31
let delay0_ps = (tck0 - tin0)*1e12
let delay31_ps = (tck31 - tin31)*1e12
let range_ps = delay31_ps - delay0_ps
echo "delay0_ps = $&delay0_ps"
echo "delay31_ps = $&delay31_ps"
echo "range_ps = $&range_ps"
.endc
.end
