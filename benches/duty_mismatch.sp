duty_mismatch: sampler clock duty at the far tap with mismatch, deskew codes 2 and 29
.include cells/top/clock_path.sp
.include cells/top/bit_clock_pins.sp
.include cells/top/bit_load.sp

.param code=2

* COARSE PHASE
* No tx_clkgen here, so a (qsel, cd) setting delays the clock source by its nominal phase. The
* duty read at the far tap does not depend on that phase, and the run only goes that much longer.
.param qsel=0
.param cd=0
.param shift={qsel*312.5p + cd*100p}
.csparam qsel={qsel}
.csparam cd={cd}
.csparam shift={shift}

* SUPPLY AND BIAS
* The supply net is not called vdd: passed by that name into clock_path and on into clock_front,
* it left clk_rx, spine_drv and the buffers unpowered in ngspice 45.
Vdd vdd_rx 0 {vdd}
Iref vdd_rx iref 50u
Xbias iref vbn vbp vdd_rx 0 bias

* CLOCK PAIR, 800 MHZ
* 0.4 V pp behind 50 ohm gives +-100 mV across each pad's 50 ohm termination. The pair starts
* balanced at 0 V, so the operating point leaves the bit_clkbuf coupling caps near their
* running charge. From a full-swing start, ck16 took about 9 ns to settle within 0.1 % duty.
Vclkp srcp 0 PWL(0 0 0.23n 0 0.26n 0.2 0.825n 0.2 0.885n -0.2 1.45n -0.2 1.51n 0.2) r=0.26n td={shift}
Vclkn srcn 0 PWL(0 0 0.23n 0 0.26n -0.2 0.825n -0.2 0.885n 0.2 1.45n 0.2 1.51n -0.2) r=0.26n td={shift}
Rsrcp srcp padp 50
Rsrcn srcn padn 50

* DESKEW CODE
Vk0 k0 0 {vdd*(code - 2*floor(code/2))}
Vk1 k1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
Vk2 k2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
Vk3 k3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
Vk4 k4 0 {vdd*floor(code/16)}

* CLOCK PATH
* Every buffer gets the same code.
Xclock padp padn vbn k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4
+ k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0
+ k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 k0 k1 k2 k3 k4 ck1 ckb1 ck2 ckb2 ck3
+ ckb3 ck4 ckb4 ck5 ckb5 ck6 ckb6 ck7 ckb7 ck8 ckb8 ck9 ckb9 ck10 ckb10 ck11 ckb11 ck12 ckb12
+ ck13 ckb13 ck14 ckb14 ck15 ckb15 ck16 ckb16 vdd_rx vdd_rx 0 clock_path

* BIT LOADS
* The far tap carries the clock pins of a bit on a quiet pad at trim code 33, one LSB off
* centre, so both samplers stay out of metastability.
Xbit1 ck1 ckb1 0 bit_load
Xbit2 ck2 ckb2 0 bit_load
Xbit3 ck3 ckb3 0 bit_load
Xbit4 ck4 ckb4 0 bit_load
Xbit5 ck5 ckb5 0 bit_load
Xbit6 ck6 ckb6 0 bit_load
Xbit7 ck7 ckb7 0 bit_load
Xbit8 ck8 ckb8 0 bit_load
Xbit9 ck9 ckb9 0 bit_load
Xbit10 ck10 ckb10 0 bit_load
Xbit11 ck11 ckb11 0 bit_load
Xbit12 ck12 ckb12 0 bit_load
Xbit13 ck13 ckb13 0 bit_load
Xbit14 ck14 ckb14 0 bit_load
Xbit15 ck15 ckb15 0 bit_load
Xbit16 pad16 ck16 ckb16 vdd_rx 0 0 0 0 vdd_rx vdd_rx 0 0 0 0 vdd_rx vdd_rx 0 bit_clock_pins

.option method=gear klu

.control
set num_threads=1

* CODE STEP
* Code 2 runs on the circuit as loaded. For code 29, alterparam and reset rebuild the circuit and
* draw the mismatch again from the seed that signoff set. The draw order is unchanged, so both
* codes see the same sample.
let codes = vector(2)
let codes[0] = 2
let codes[1] = 29
let duty = vector(2)
let failed = 0
let which = 0
let tstop = 7.35n + shift
repeat 2
  let code = codes[which]
  if which gt 0
    alterparam code = $&code
    reset
  end
  * The 20 ps step limit takes about half the transient time of 10 ps and moved the duty by up
  * to 0.05 %.
  save v(vdd_rx) v(padp) v(padn) v(ck16)
  tran 20p $&tstop

  * DUTY OVER THREE CYCLES
  * The cycles start at the rising pad crossing near 2.7 ns plus the shift. The bit_clkbuf
  * coupling caps settle geometrically from there (0.5 to 0.7 of the error is left after each
  * cycle), so the settled duty is extrapolated from the three cycles. One cycle earlier the
  * approach is not yet geometric at slow, and sample 2 came out 0.17 % high at code 29.
  meas tran vsup find v(vdd_rx) at=1n > /dev/null
  let vhalf = 0.5*vsup
  let tpad = -1
  meas tran tpad when v(padp)=v(padn) rise=1 td=2.5n > /dev/null
  let rise = vector(4)
  let fall = vector(3)
  let edge = 0
  repeat 4
    let count = edge + 1
    let tedge = -1
    meas tran tedge when v(ck16)=$&vhalf rise=$&count td=$&tpad > /dev/null
    let rise[edge] = tedge
    let edge = edge + 1
  end
  let tfirst = rise[0]
  let edge = 0
  repeat 3
    let count = edge + 1
    let tedge = -1
    meas tran tedge when v(ck16)=$&vhalf fall=$&count td=$&tfirst > /dev/null
    let fall[edge] = tedge
    let edge = edge + 1
  end
  let failed = failed + (tpad lt 0) + (tfirst le tpad) + (vecmin(fall - rise[0,2]) le 0)
  let failed = failed + (vecmin(rise[1,3] - fall) le 0)
  let cycle = 100*(fall - rise[0,2])/(rise[1,3] - rise[0,2])
  let duty[which] = cycle[2]

  * SETTLING EXTRAPOLATION
  * Only a steady geometric approach is extended. The ratio limit keeps the correction within
  * four times the last step.
  let step1 = cycle[1] - cycle[0]
  let step2 = cycle[2] - cycle[1]
  if abs(step1) gt 1e-6
    let ratio = step2/step1
    if ratio gt 0
      if ratio lt 0.8
        let duty[which] = cycle[2] + step2*ratio/(1 - ratio)
      end
    end
  end
  destroy all
  let which = which + 1
end

* RESULTS
let duty_code2_pct = duty[0]
let duty_code29_pct = duty[1]
let duty_pct = duty[0]
if abs(duty[1] - 50) gt abs(duty[0] - 50)
  let duty_pct = duty[1]
end
echo "qsel = $&qsel"
echo "cd = $&cd"
if failed eq 0
  echo "duty_pct = $&duty_pct"
  echo "duty_code2_pct = $&duty_code2_pct"
  echo "duty_code29_pct = $&duty_code29_pct"
else
  echo "duty_mismatch: $&failed edge measurements failed"
end
.endc

.end
