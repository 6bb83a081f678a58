rx_sampler offset trim and decision time

* CHARACTERISATION SWITCH
* The offset row needs only the trim search and the bisections at the trimmed code and its
* neighbour. characterise=1 adds the trim range, LSB, decision time and clock load, which the
* model of the slice reads. .csparam makes the value readable in .control.
.param characterise=0
.csparam characterise={characterise}

* The model's offset spread runs the deck on mismatch samples with offset_code set: no trim
* search, only the signed offset at that code, over +-100 mV in 10 steps (0.2 mV).
.param offset_code=-1
.csparam offset_code={offset_code}

Vdd vdd 0 {vdd}

* CLOCK
Vck ckr 0 pulse(0 {vdd} 0.2n 37.5p 37.5p 587.5p 1.25n)
Rck ckr cks 50
XMp1 ckm cks vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMn1 ckm cks 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMp2 ckd ckm vdd vdd sg13_lv_pmos w=4.48u l=0.13u
XMn2 ckd ckm 0 0 sg13_lv_nmos w=2.96u l=0.13u
Vckm ckd ck dc 0
Cck ck 0 5f

* DATA AND REFERENCE
* The pulse source stays at zero except in the decision-time run.
Vinp inpd 0 dc 0
Vstep inps inpd pulse(0 0 1n 20p 20p 1.23n 2.5n)
Rinp inps inp 25
Vinn inns 0 dc 0
Rinn inns inn 25

* TRIM
Vt0 t0 0 dc 0
Vt1 t1 0 dc 0
Vt2 t2 0 dc 0
Vt3 t3 0 dc 0
Vt4 t4 0 dc 0
Vt5 t5 0 dc 0

Xdut inp inn ck t0 t1 t2 t3 t4 t5 q qb vdd 0 rx_sampler

* DESERIALISER INPUT LOAD
XMqp qo q vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMqn qo q 0 0 sg13_lv_nmos w=0.74u l=0.13u
XMqbp qbo qb vdd vdd sg13_lv_pmos w=1.12u l=0.13u
XMqbn qbo qb 0 0 sg13_lv_nmos w=0.74u l=0.13u
Cq q 0 2f
Cqb qb 0 2f

.control
set num_threads=1
save v(q) v(ck) i(vckm)

* Every operating point of this deck fails 100 plain Newton iterations before gmin stepping
* converges, so the search runs start with gmin stepping. Their waveforms differ from those of
* the default start by nanovolts.
option noopiter

let vsup = @vdd[dc]
let vhalf = vsup/2

* One decision per transient: the clock's first rising edge at 0.2 ns, read at 1.0 ns, after ck
* falls, while the SR latch holds q. The drawn sampler's q settles about 0.6 ns after the edge at
* slow. The operating point is the reset state, so the first decision sees no history.
let tread = 1.0n
let tstop = 1.05n

* TRIM SEARCH AT ZERO INPUT
let code = 0
let bit = 5
if offset_code >= 0
  let code = offset_code
  let bit = -1
end
while bit >= 0
  let trial = code + 2^bit
  let k = 0
  while k < 6
    let level = vsup*(floor(trial/2^k) - 2*floor(trial/2^(k+1)))
    set idx = "$&k"
    alter vt$idx dc = $&level
    let k = k + 1
  end
  tran 20p $&tstop
  meas tran d1 find v(q) at=$&tread
  if d1 > vhalf
    let code = trial
  end
  destroy all
  let bit = bit - 1
end

* OFFSET BY INPUT BISECTION
* Jobs: the search result and its neighbour, and with characterise=1 also both ends and the two
* codes around mid-scale. search_clipped counts the windows of the jobs that ran.
* Each job bisects the input over its own window. The trimmed codes get +-20 mV in 7 steps
* (0.31 mV), the ends and code 31 get +-150 mV, and code 33 gets 4 mV below to 16 mV above
* code 31's offset. A result at a window edge means the offset lies outside it, and is
* reported at the edge.
let codes = vector(6)
let centres = 0*vector(6)
let spans = vector(6)
let steps = vector(6)
let offsets = vector(6)
let clipped = 0*vector(6)
let codes[0] = code
let codes[1] = code + 1 - 2*(code eq 63)
let codes[2] = 0
let codes[3] = 63
let codes[4] = 31
let codes[5] = 33
let spans[0] = 0.02
let spans[1] = 0.02
let spans[2] = 0.15
let spans[3] = 0.15
let spans[4] = 0.15
let spans[5] = 0.01
let steps[0] = 7
let steps[1] = 7
let steps[2] = 7
let steps[3] = 7
let steps[4] = 9
let steps[5] = 7
let jobs = 2
if characterise
  let jobs = 6
end
if offset_code >= 0
  let jobs = 1
  let spans[0] = 0.1
  let steps[0] = 10
end
let job = 0
while job < jobs
  if job eq 5
    let centres[5] = offsets[4] + 0.006
  end
  let trial = codes[job]
  let k = 0
  while k < 6
    let level = vsup*(floor(trial/2^k) - 2*floor(trial/2^(k+1)))
    set idx = "$&k"
    alter vt$idx dc = $&level
    let k = k + 1
  end
  let low = centres[job] - spans[job]
  let high = centres[job] + spans[job]
  let low_edge = low
  let high_edge = high
  let step = 0
  while step < steps[job]
    let mid = (low + high)/2
    alter @vinp[dc] = $&mid
    tran 20p $&tstop
    meas tran d1 find v(q) at=$&tread
    if d1 > vhalf
      let high = mid
    else
      let low = mid
    end
    destroy all
    let step = step + 1
  end
  let offsets[job] = (low + high)/2
  if low eq low_edge
    let offsets[job] = low_edge
    let clipped[job] = 1
  end
  if high eq high_edge
    let offsets[job] = high_edge
    let clipped[job] = 1
  end
  let job = job + 1
end

* RESULTS
if offset_code >= 0
  let offset_at_code_mv = 1000*offsets[0]
  let search_clipped = clipped[0]
  echo "offset_at_code_mv = $&offset_at_code_mv"
  echo "search_clipped = $&search_clipped"
else

let pick = abs(offsets[1]) lt abs(offsets[0])
let trim_code = codes[0] + pick*(codes[1] - codes[0])
let residual = offsets[0] + pick*(offsets[1] - offsets[0])
let offset_mv = 1000*abs(residual)
let resolution_mv = 1000*2*spans[0]/2^steps[0]
let step_mv = 1000*abs(offsets[1] - offsets[0])
let search_clipped = clipped[0] + clipped[1] + clipped[2] + clipped[3] + clipped[4] + clipped[5]

echo "offset_mv = $&offset_mv"
echo "offset_resolution_mv = $&resolution_mv"
echo "trim_code = $&trim_code"
echo "trim_step_mv = $&step_mv"
echo "search_clipped = $&search_clipped"

if characterise
  let lsb_mv = 1000*(offsets[5] - offsets[4])/2
  let lsb_avg_mv = 1000*(offsets[3] - offsets[2])/63
  let trim_low_mv = 1000*offsets[2]
  let trim_high_mv = 1000*offsets[3]

  * DECISION TIME AND CLOCK LOAD
  * The input alternates 5 mV either side of the residual offset, so every decision toggles q.
  * This run keeps ngspice's default operating point, because its figures are read to the last
  * digit rather than as a decision. noopiter=0 restores it (unset noopiter crashes ngspice 45).
  option noopiter=0
  let k = 0
  while k < 6
    let level = vsup*(floor(trim_code/2^k) - 2*floor(trim_code/2^(k+1)))
    set idx = "$&k"
    alter vt$idx dc = $&level
    let k = k + 1
  end
  alter @vinp[dc] = $&residual
  alter @vstep[pulse] = [ -5m 5m 1n 20p 20p 1.23n 2.5n ]
  tran 1p 4.6n 0 4p
  meas tran t_fall trig v(ck) val=$&vhalf rise=1 from=2.6n targ v(q) val=$&vhalf fall=1 from=2.6n
  meas tran t_rise trig v(ck) val=$&vhalf rise=1 from=3.85n targ v(q) val=$&vhalf rise=1 from=3.85n
  meas tran q_ck integ i(vckm) from=3.85n to=4.15n
  let decision_ps = 1e12*t_rise
  if t_fall > t_rise
    let decision_ps = 1e12*t_fall
  end
  let ck_cap_ff = 1e15*q_ck/vsup

  echo "lsb_mv = $&lsb_mv"
  echo "lsb_avg_mv = $&lsb_avg_mv"
  echo "trim_low_mv = $&trim_low_mv"
  echo "trim_high_mv = $&trim_high_mv"
  echo "decision_ps = $&decision_ps"
  echo "ck_cap_ff = $&ck_cap_ff"
end
end
.endc

.end
