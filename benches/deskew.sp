deskew: bit_clkbuf delay to the sampler aperture over its 32 codes, and ck and ckb duty

.param unit=625p tstep={32*unit} dlo=-0.05 dhi=0.05
.csparam unit={unit}

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* SPINE TAP
* The pair starts balanced at mid swing, so the operating point leaves the coupling caps in
* bit_clkbuf near their running charge. After the first half cycle the rising input crossings
* fall at 0.225 ns + n*2*unit, and the falling ones one unit earlier.
Vsp sp 0 PWL(0 0.155 0.2n 0.155 0.25n 0.31 {0.2n+unit} 0.31 {0.25n+unit} 0 {0.2n+2*unit} 0 {0.25n+2*unit} 0.31) r=0.25n
Vsn sn 0 PWL(0 0.155 0.2n 0.155 0.25n 0 {0.2n+unit} 0 {0.25n+unit} 0.31 {0.2n+2*unit} 0.31 {0.25n+2*unit} 0) r=0.25n
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
* The control section sets the code bits, as a staircase for the sweep and as one code for the
* aperture runs.
Vk0 k0s 0 PWL(0 0)
Vk1 k1s 0 PWL(0 0)
Vk2 k2s 0 PWL(0 0)
Vk3 k3s 0 PWL(0 0)
Vk4 k4s 0 PWL(0 0)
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
set num_threads=1

* SUPPLY LEVEL
op
setplot const
let half = op1.v(vdd)/2
let data = @vdata[pwl]
let failed = 0
destroy all

* CODE SCHEDULE
* Each code starts 175 ps after a falling input crossing (0.45 ns ahead of a rising one at
* 1.6 Gb/s) and holds five clock cycles. Codes 0 and 8 hold nine, because the edges settle slowly
* after the start and after the carry into bit 3. Code 1 holds nine because the data step, 32 unit
* intervals in (20 ns at 1.6 Gb/s), falls inside it, and the even sampler's
* decisions then turn high, which moves ck by 1.7 ps at slow. The six probe codes of the aperture
* search hold nine as well, because their delay places the search window, and a window moved
* across a cell edge moves the offset by a whole cell.
let cycles = 5 + 0*vector(32)
foreach index 0 1 8 15 16 23 24 31
  let cycles[$index] = 9
end
let onset = vector(32)
let onset[0] = 0.4e-9 + unit
let code = 1
repeat 31
  let onset[code] = onset[code - 1] + 2*unit*cycles[code - 1]
  let code = code + 1
end
let final = onset[31] + 2*unit*cycles[31] + 75e-12

* CODE STAIRCASE
let level = 2*half
let weight = 1
foreach source vk0 vk1 vk2 vk3 vk4
  let wave = 0*vector(126)
  let code = 1
  repeat 31
    let point = 4*code - 2
    let wave[point] = onset[code]
    let wave[point + 1] = level*(floor((code - 1)/weight) - 2*floor((code - 1)/(2*weight)))
    let wave[point + 2] = onset[code] + 20e-12
    let wave[point + 3] = level*(floor(code/weight) - 2*floor(code/(2*weight)))
    let code = code + 1
  end
  alter $source pwl = wave
  let weight = 2*weight
end

* CODE SWEEP
* One transient steps through the 32 codes. At each code the cycles between the first and the
* last rising edge give the duty of ck and of ckb, and the delay runs from the last rising input
* crossing to the next rising crossing of ck. Four cycles after a one-code step the delay is
* within 0.2 ps of where eight leave it. The first cycle after a step reads up to 0.3 points high
* on ckb, so a duty over four cycles can read up to 0.06 points above one over eight. The 20 ps
* time step limit reads the steps within 0.3 ps of a 5 ps limit at less than half the CPU time.
let delay = vector(32)
let duty_ck = vector(32)
let duty_ckb = vector(32)
save v(ip) v(an) v(ck) v(ckb)
tran 20p $&final
let code = 0
repeat 32
  let begin = onset[code]
  let count = cycles[code]
  let cross = begin + 2*unit*count - unit - 325e-12
  let tin = -1
  meas tran tin when v(ip)=v(an) rise=1 td=$&cross > /dev/null
  let tck = -1
  meas tran tck when v(ck)=$&half rise=1 td=$&tin > /dev/null
  let failed = failed + (tin lt 0) + (tck lt tin)
  let delay[code] = (tck - tin)*1e12
  let side = 0
  foreach node ck ckb
    let high = 0
    let first = -1
    let last = -1
    meas tran first when v($node)=$&half rise=1 td=$&begin > /dev/null
    meas tran last when v($node)=$&half rise=$&count td=$&begin > /dev/null
    let edge = 1
    while edge lt count
      let tr = -1
      let tf = -1
      meas tran tr when v($node)=$&half rise=$&edge td=$&begin > /dev/null
      meas tran tf when v($node)=$&half fall=1 td=$&tr > /dev/null
      let failed = failed + (tr lt 0) + (tf lt tr)
      let high = high + tf - tr
      let edge = edge + 1
    end
    let failed = failed + (first lt 0) + (last le first)
    if side eq 0
      let duty_ck[code] = 100*high/(last - first)
    else
      let duty_ckb[code] = 100*high/(last - first)
    end
    let side = side + 1
  end
  let code = code + 1
end
destroy all

* RANGE AT CK
let ck_range_ps = delay[31] - delay[0]

* DUTY OVER THE TRAINABLE CODES
let duty_worst_pct = 50
let duty_worst_code = -1
let code = 2
repeat 28
  if abs(duty_ck[code] - 50) gt abs(duty_worst_pct - 50)
    let duty_worst_pct = duty_ck[code]
    let duty_worst_code = code
  end
  if abs(duty_ckb[code] - 50) gt abs(duty_worst_pct - 50)
    let duty_worst_pct = duty_ckb[code]
    let duty_worst_code = code
  end
  let code = code + 1
end

* APERTURE SEARCH
* The aperture is the data-step time at which the even sampler's decision flips. Bisection at
* every code would cost about nine transients a code. The offset from ck's crossing to the
* aperture moves slowly within a thermometer segment and jumps by up to 1.4 ps where a stage B
* segment switches in, so it is found at codes 0, 15, 16, 23, 24 and 31 and taken linearly in
* code in between. Each run starts from the balanced operating point and uses the ck edge after
* the second rising input crossing (2.725 ns at 1.6 Gb/s). Every run measures that edge itself, so the offset
* does not depend on how far the coupling caps have settled. The 20 ps step limit moves every
* offset alike, by about 0.3 ps against 10 ps.
* The flip is found on the grid of 128 cells that a seven-step bisection of a window from 150 ps
* ahead of the crossing to 300 ps after it lands on. Code 0 starts at the cell 25 ps after the
* crossing, and every later probe one cell above the previous probe's flip, because the flip
* moved up by zero to four cells from one probe to the next at every corner. The search widens
* by doubling until it brackets the flip and then halves, so it ends on the cell that bisection
* finds, in two to four runs where the start is within two cells. A flip outside the window
* fails the bench.
* The decision is read 250 ps after ck falls, because the drawn sampler's q can settle as late as
* that at slow (sampler bench), and the next ck edge is still 375 ps away. Each run stops 50 ps
* later. The circuit is never reset. Between runs the
* code and data sources are altered, and each run's operating point then starts from the last
* solution. At code 23 at typical this left ck within 2 pV of a run after a reset.
let probes = vector(6)
let probes[0] = 0
let probes[1] = 15
let probes[2] = 16
let probes[3] = 23
let probes[4] = 24
let probes[5] = 31
let offset = vector(6)
let searches = vector(6)
let cell = 450e-12/128
let next = 50
let which = 0
save v(qe)

* Every search run's operating point fails ngspice's 100 plain Newton iterations and then
* converges by gmin stepping, so the search starts with gmin stepping. The sweep keeps the
* default start: with noopiter there, the slow sweep's edges moved by up to 0.2 ps.
option noopiter
repeat 6
  let code = probes[which]
  let weight = 1
  foreach source vk0 vk1 vk2 vk3 vk4
    let wave = 0*vector(2)
    let wave[1] = level*(floor(code/weight) - 2*floor(code/(2*weight)))
    alter $source pwl = wave
    let weight = 2*weight
  end
  let guess = 0.225e-9 + 4*unit + delay[code]*1e-12
  let early = guess - 150e-12
  let sense = guess + unit + 250e-12
  let stop = sense + 50e-12
  let below = -1
  let above = 129
  let stride = 1
  let edges = 0
  let runs = 0
  while above - below gt 1
    let middle = early + next*cell
    let data[2] = middle - 15e-12
    let data[4] = middle + 15e-12
    alter vdata pwl = data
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
  let searches[which] = runs
  let next = below + 1
  let which = which + 1
end

* DELAY TABLE TO THE APERTURE
let aperture = vector(32)
let code = 0
repeat 32
  let which = 0
  repeat 4
    if code gt probes[which + 1]
      let which = which + 1
    end
  end
  let low = probes[which]
  let high = probes[which + 1]
  let weight = (code - low)/(high - low)
  let aperture[code] = delay[code] + offset[which] + weight*(offset[which + 1] - offset[which])
  let code = code + 1
end
let steps = aperture[1,31] - aperture[0,30]
let range_ps = aperture[31] - aperture[0]
let max_step_ps = vecmax(steps)
let min_step_ps = vecmin(steps)
let aperture_offset_0_ps = offset[0]
let aperture_offset_16_ps = offset[2]
let aperture_offset_31_ps = offset[5]

* RESULTS
if failed eq 0
  let code = 0
  repeat 32
    let value = aperture[code]
    echo "aperture_ps_$&code = $&value"
    let code = code + 1
  end
  echo "range_ps = $&range_ps"
  echo "max_step_ps = $&max_step_ps"
  echo "min_step_ps = $&min_step_ps"
  echo "ck_range_ps = $&ck_range_ps"
  echo "aperture_offset_0_ps = $&aperture_offset_0_ps"
  echo "aperture_offset_16_ps = $&aperture_offset_16_ps"
  echo "aperture_offset_31_ps = $&aperture_offset_31_ps"
  echo "duty_worst_pct = $&duty_worst_pct"
  echo "duty_worst_code = $&duty_worst_code"
else
  echo "deskew: $&failed measurements failed"
end
print delay aperture duty_ck duty_ckb probes offset searches > delay_table.txt
.endc

.end
