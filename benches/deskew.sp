deskew: bit_clkbuf delay over its 32 codes and the sampler aperture at codes 0 and 31

.param k0=0 k1=0 k2=0 k3=0 k4=0
.param tstep=20n dlo=5m dhi=5m

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* SPINE TAP
Vsp sp 0 pulse(0 0.31 0.075n 50p 50p 575p 1.25n)
Vsn sn 0 pulse(0.31 0 0.075n 50p 50p 575p 1.25n)
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
Vk0 k0 0 {vdd*k0}
Vk1 k1 0 {vdd*k1}
Vk2 k2 0 {vdd*k2}
Vk3 k3 0 {vdd*k3}
Vk4 k4 0 {vdd*k4}

Xdut ip an k0 k1 k2 k3 k4 vbn ck ckb vdd 0 bit_clkbuf

* SAMPLERS AND DESER LOAD
* Both samplers sit at trim code 32. The even one gets the data step of the aperture search,
* the odd one a small DC level. rx_deser's clock pins are taken as 20 fF on each phase.
Vt5 t5 0 {vdd}
Vdata dsrc 0 pwl(0 {dlo} {tstep-15p} {dlo} {tstep+15p} {dhi})
Rdata dsrc din 25
Vodd dodd 0 5m
Xeven din 0 ck 0 0 0 0 0 t5 qe qeb vdd 0 rx_sampler
Xodd dodd 0 ckb 0 0 0 0 0 t5 qo qob vdd 0 rx_sampler
Cdck ck 0 20f
Cdckb ckb 0 20f

.control

* SUPPLY LEVEL
op
setplot const
let half = op1.v(vdd)/2
destroy all

* CODE SWEEP
* The rising input crossing at 3.85 ns is measured, after the coupling caps in bit_clkbuf
* have settled. Each delay runs from that crossing to the next 50 % crossing of ck.
let delay = vector(32)
let duty = vector(32)
let edge = vector(32)
let failed = 0
let code = 0
repeat 32
  let bit = code - 2*floor(code/2)
  alterparam k0 = $&bit
  let bit = floor(code/2) - 2*floor(code/4)
  alterparam k1 = $&bit
  let bit = floor(code/4) - 2*floor(code/8)
  alterparam k2 = $&bit
  let bit = floor(code/8) - 2*floor(code/16)
  alterparam k3 = $&bit
  let bit = floor(code/16)
  alterparam k4 = $&bit
  reset
  tran 10p 5.2n
  let vin = v(ip) - v(an)
  let tin = -1
  let tup = -1
  let tdown = -1
  meas tran tin when vin=0 rise=1 td=3.75n > /dev/null
  meas tran tup when v(ck)=$&half rise=1 td=3.75n > /dev/null
  meas tran tdown when v(ck)=$&half fall=1 td=$&tup > /dev/null
  let failed = failed + (tin lt 0) + (tup lt 0) + (tdown lt tup)
  let delay[code] = (tup - tin)*1e12
  let duty[code] = 100*(tdown - tup)/1.25e-9
  let edge[code] = tup
  destroy all
  let code = code + 1
end

* STEP STATISTICS
let steps = delay[1,31] - delay[0,30]
let range_ps = delay[31] - delay[0]
let max_step_ps = vecmax(steps)
let min_step_ps = vecmin(steps)
let delay0_ps = delay[0]
let delay31_ps = delay[31]
let duty0_pct = duty[0]
let duty31_pct = duty[31]

* APERTURE SEARCH
* A 100 mV data step on the even sampler is moved against the clock at codes 0 and 31, and
* the step time where the decision flips is the aperture. The window opens 300 ps ahead of
* the ck crossing so the earlier decision still sees the old bit. Both ends are simulated
* first, and a window that does not flip voids the aperture figures alone.
alterparam dlo = -0.05
alterparam dhi = 0.05
let aperture = vector(2)
let unbracketed = 0
let which = 0
repeat 2
  let code = 31*which
  let bit = which
  alterparam k0 = $&bit
  alterparam k1 = $&bit
  alterparam k2 = $&bit
  alterparam k3 = $&bit
  alterparam k4 = $&bit
  let early = edge[code] - 300e-12
  let late = edge[code] + 200e-12
  let sense = edge[code] + 800e-12
  let ends = vector(2)
  let side = 0
  repeat 2
    let middle = early + side*(late - early)
    alterparam tstep = $&middle
    reset
    tran 10p 5.4n
    let qnow = -1
    meas tran qnow find v(qe) at=$&sense > /dev/null
    let ends[side] = qnow
    destroy all
    let side = side + 1
  end
  let unbracketed = unbracketed + (ends[0] lt half) + (ends[1] gt half)
  repeat 9
    let middle = 0.5*(early + late)
    alterparam tstep = $&middle
    reset
    tran 10p 5.4n
    let qnow = -1
    meas tran qnow find v(qe) at=$&sense > /dev/null
    if qnow gt half
      let early = middle
    else
      let late = middle
    end
    destroy all
  end
  let aperture[which] = (0.5*(early + late) - edge[code])*1e12 + delay[code]
  let which = which + 1
end
let aperture0_ps = aperture[0]
let aperture31_ps = aperture[1]
let ck_to_aperture_ps = aperture[0] - delay[0]

* RESULTS
if failed eq 0
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "delay0_ps = $&delay0_ps"
  echo "delay31_ps = $&delay31_ps"
  echo "duty0_pct = $&duty0_pct"
  echo "duty31_pct = $&duty31_pct"
else
  echo "deskew: $&failed delay measurements failed"
end
if unbracketed eq 0
  echo "aperture0_ps = $&aperture0_ps"
  echo "aperture31_ps = $&aperture31_ps"
  echo "ck_to_aperture_ps = $&ck_to_aperture_ps"
else
  echo "deskew: the sampler decision did not flip inside the aperture window"
end
print delay duty > delay_table.txt
.endc

.end
