deskew table: bit_clkbuf delay and aperture offset over its 32 codes, as in the deskew bench

.param tstep=20n dlo=-0.05 dhi=0.05 code=0
.param hold=11.25n start=1.025n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* SPINE TAP
* The pair starts balanced at mid swing, so the operating point leaves the coupling caps in
* bit_clkbuf near their running charge. After the first half cycle the rising input crossings
* fall at 1.475 ns + n*1.25 ns.
Vsp sp 0 PWL(0 0.155 0.2n 0.155 0.25n 0.31 0.825n 0.31 0.875n 0 1.45n 0 1.5n 0.31) r=0.25n
Vsn sn 0 PWL(0 0.155 0.2n 0.155 0.25n 0 0.825n 0 0.875n 0.31 1.45n 0.31 1.5n 0) r=0.25n
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
* In the sweep the code counts up by one every hold (nine clock cycles) from start, 0.45 ns ahead
* of a rising input crossing. The aperture runs make hold long and hold the code's own bits.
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
* Both samplers sit at trim code 32. The even one gets the data step of the aperture search,
* the odd one a small DC level. rx_deser's clock pins are taken as 20 fF on each phase.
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

* SUPPLY LEVEL
op
setplot const
let half = op1.v(vdd)/2
let failed = 0
destroy all

* CODE SWEEP
* The sweep, the aperture search and their step limits are the deskew bench's, so the table
* agrees with the bench's within the rounding of its measurements. Any change to the sweep moves
* the delays that anchor the search's grid of 2.7 ps cells, and an offset can then land one
* cell away from the bench's.
let delay = vector(32)
save v(ip) v(an) v(ck)
tran 20p 361.1n
* Full precision for the wave file, because the steps just after each code change are too
* short to tell apart at the usual ten digits.
set digits = $numdgt
set numdgt = 16
wrdata deskew_wave.txt v(ip) v(an) v(ck)
set numdgt = $digits

* DELAY AT THE PROBE CODES
foreach code 0 15 16 23 24 31
  let begin = 1.025e-9 + 11.25e-9*$code
  let cross = begin + 10.3e-9
  let tin = -1
  meas tran tin when v(ip)=v(an) rise=1 td=$&cross > /dev/null
  let tck = -1
  meas tran tck when v(ck)=$&half rise=1 td=$&tin > /dev/null
  let failed = failed + (tin lt 0) + (tck lt tin)
  let delay[$code] = (tck - tin)*1e12
end
destroy all

* APERTURE SEARCH
* The grid search of the deskew bench, from the previous probe's cell.
alterparam hold = 1u
let probes = vector(6)
let probes[0] = 0
let probes[1] = 15
let probes[2] = 16
let probes[3] = 23
let probes[4] = 24
let probes[5] = 31
let offset = vector(6)
let cell = 350e-12/128
let next = 82
let which = 0
repeat 6
  let code = probes[which]
  alterparam code = $&code
  let guess = 2.725e-9 + delay[code]*1e-12
  let early = guess - 200e-12
  let sense = guess + 700e-12
  let stop = sense + 50e-12
  let failed = failed + (sense gt 3.95e-9)
  let below = -1
  let above = 129
  let stride = 1
  let edges = 0
  let runs = 0
  while above - below gt 1
    let middle = early + next*cell
    alterparam tstep = $&middle
    reset
    save v(ip) v(an) v(ck) v(qe)
    tran 20p $&stop
    let tin = -1
    let tck = -1
    let qnow = -10
    meas tran tin when v(ip)=v(an) rise=2 td=0.3n > /dev/null
    meas tran tck when v(ck)=$&half rise=1 td=tin > /dev/null
    meas tran qnow find v(qe) at=$&sense > /dev/null
    let failed = failed + (tin lt 0) + (tck lt tin) + (qnow lt -1)
    let edges = edges + tck
    let runs = runs + 1
    if qnow gt half
      let below = next
    else
      let above = next
    end
    destroy all

    * next grid point
    if below ge 0
      if above le 128
        let next = floor((below + above)/2)
      else
        let next = below + stride
        let stride = 2*stride
      end
    else
      let next = above - stride
      let stride = 2*stride
    end
    if next lt 0
      let next = 0
    end
    if next gt 128
      let next = 128
    end
    if below eq 128
      let failed = failed + 1
      break
    end
    if above eq 0
      let failed = failed + 1
      break
    end
  end
  let offset[which] = (early + (below + 0.5)*cell - edges/runs)*1e12
  let next = below
  let which = which + 1
end

* RESULTS
if failed eq 0
  let which = 0
  repeat 6
    let code = probes[which]
    let value = offset[which]
    echo "aperture_offset_$&code = $&value"
    let which = which + 1
  end
else
  echo "deskew table: $&failed measurements failed"
end
.endc

.end
