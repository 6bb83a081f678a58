deskew table: bit_clkbuf delay over its 32 codes, four clock cycles a code, and the sampler aperture at codes 0 and 31

.param tstep=20n dlo=-0.05 dhi=0.05 code=0
.param hold=5n start=1.325n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* SPINE TAP
* The pair starts balanced at mid swing, so the operating point leaves the coupling caps in
* bit_clkbuf near their running charge. Rising input crossings fall at 0.225 ns + n*1.25 ns.
Vsp sp 0 PWL(0 0.155 0.2n 0.155 0.25n 0.31 0.825n 0.31 0.875n 0 1.45n 0 1.5n 0.31) r=0.25n
Vsn sn 0 PWL(0 0.155 0.2n 0.155 0.25n 0 0.825n 0 0.875n 0.31 1.45n 0.31 1.5n 0) r=0.25n
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
* The code counts up by one every hold from start, 1.1 ns after a rising input crossing, so each
* code has four rising crossings and the last one's ck edge lands 0.5 ns before the next code.
* A major carry kicks the common mode of the coupled inverters, which settles with their 1 ns
* bias time constant, so only the fourth cycle after a change is used: at fast it lies within
* 0.75 ps of the fifth at code 24, the worst code, and within less elsewhere.
Vk0 k0s 0 PULSE({vdd*(code - 2*floor(code/2))} {vdd*(1 - code + 2*floor(code/2))} {start + hold} 20p 20p {hold - 20p} {2*hold})
Vk1 k1s 0 PULSE({vdd*(floor(code/2) - 2*floor(code/4))} {vdd*(1 - floor(code/2) + 2*floor(code/4))} {start + 2*hold} 20p 20p {2*hold - 20p} {4*hold})
Vk2 k2s 0 PULSE({vdd*(floor(code/4) - 2*floor(code/8))} {vdd*(1 - floor(code/4) + 2*floor(code/8))} {start + 4*hold} 20p 20p {4*hold - 20p} {8*hold})
Vk3 k3s 0 PULSE({vdd*(floor(code/8) - 2*floor(code/16))} {vdd*(1 - floor(code/8) + 2*floor(code/16))} {start + 8*hold} 20p 20p {8*hold - 20p} {16*hold})
Vk4 k4s 0 PULSE({vdd*floor(code/16)} {vdd*(1 - floor(code/16))} {start + 16*hold} 20p 20p {16*hold - 20p} {32*hold})
Rk0 k0s k0 1k
Rk1 k1s k1 1k
Rk2 k2s k2 1k
Rk3 k3s k3 1k
Rk4 k4s k4 1k

Xdut ip an k0 k1 k2 k3 k4 vbn ck ckb vdd 0 bit_clkbuf

* SAMPLERS AND DESER LOAD
* The even sampler gets the data step of the aperture search, the odd one a small DC level.
Vt5 t5 0 {vdd}
Vdata dsrc 0 PWL(0 {dlo} {tstep-15p} {dlo} {tstep+15p} {dhi})
Rdata dsrc din 25
Vodd dodd 0 5m
Xeven din 0 ck 0 0 0 0 0 t5 qe qeb vdd 0 rx_sampler
Xodd dodd 0 ckb 0 0 0 0 0 t5 qo qob vdd 0 rx_sampler
Cdck ck 0 20f
Cdckb ckb 0 20f

.control
set wr_singlescale
set wr_vecnames
op
let level = v(vdd)/2
set half = "$&level"
destroy all

* CODE SWEEP
save v(ip) v(an) v(ck)
* A 20 ps step limit moves the table by at most 0.65 ps against 10 ps (fast), at four fifths of
* the CPU time, as the deskew bench found for its own sweep.
tran 20p 162.6n
wrdata deskew_wave.txt v(ip) v(an) v(ck)
destroy all

* APERTURE AT CODES 0 AND 31
* The aperture is the data-step time at which the even sampler's decision flips, found by
* bisection in a window about ck's crossing after the second rising input crossing. Values that
* must outlive a run's vectors are kept in variables. A search that ends at either end of the
* window found no flip there and leaves its figure unprinted.
alterparam hold = 1u
foreach code 0 31
  alterparam code = $code
  alterparam tstep = 20n
  reset
  save v(ip) v(an) v(ck)
  tran 5p 4.2n
  meas tran tin when v(ip)=v(an) rise=2 td=0.3n
  meas tran tck when v(ck)=$half rise=1 td=$&tin
  let value = tck
  set edge = "$&value"
  let value = tck - 80e-12
  set early = "$&value"
  let value = tck + 80e-12
  set late = "$&value"
  let value = tck + 700e-12
  set sense = "$&value"
  destroy all

  repeat 7
    let value = ($early + $late)/2
    set middle = "$&value"
    alterparam tstep = $middle
    reset
    save v(qe)
    tran 5p 4.4n
    meas tran qnow find v(qe) at=$sense
    if qnow gt $half
      set early = "$middle"
    else
      set late = "$middle"
    end
    destroy all
  end
  let value = (($early + $late)/2 - $edge)*1e12
  if abs(value) lt 77
    echo "aperture_offset_$code = $&value"
  else
    echo "deskew table: no flip within 80 ps of ck at code $code"
  end
end
.endc
.end
