tx_ser: four words through tx_clkgen and tx_ser, checked as tx_drv would show them
.include cells/top/tx_clock.sp

.param period=625p edge=37.5p start=0.2n

Vdd vdd 0 {vdd}

* BIAS
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* 1.6 GHZ CLOCK AND RESET
Vck ck_src 0 PULSE(0 {vdd} {start} {edge} {edge} {period/2-edge} {period})
Vckb ckb_src 0 PULSE({vdd} 0 {start} {edge} {edge} {period/2-edge} {period})
Rck ck_src ck 50
Rckb ckb_src ckb 50
Vrstb rstb_src 0 PWL(0 0 1n 0 1.05n {vdd})
Rrstb rstb_src rstb 200
Vqsel qsel 0 0

* WORDS 0x4B 0xB4 0x0F 0xE6
* Each word is launched 0.4 ns after a c8 rising edge (first one at 2.79 ns), as the RTL would.
Vd0 d0_src 0 PWL(0 {vdd} 8.19n {vdd} 8.24n 0 13.19n 0 13.24n {vdd} 18.19n {vdd} 18.24n 0)
Vd1 d1_src 0 PWL(0 {vdd} 8.19n {vdd} 8.24n 0 13.19n 0 13.24n {vdd})
Vd2 d2_src 0 PWL(0 0 8.19n 0 8.24n {vdd})
Vd3 d3_src 0 PWL(0 {vdd} 8.19n {vdd} 8.24n 0 13.19n 0 13.24n {vdd} 18.19n {vdd} 18.24n 0)
Vd4 d4_src 0 PWL(0 0 8.19n 0 8.24n {vdd} 13.19n {vdd} 13.24n 0)
Vd5 d5_src 0 PWL(0 0 8.19n 0 8.24n {vdd} 13.19n {vdd} 13.24n 0 18.19n 0 18.24n {vdd})
Vd6 d6_src 0 PWL(0 {vdd} 8.19n {vdd} 8.24n 0 18.19n 0 18.24n {vdd})
Vd7 d7_src 0 PWL(0 0 8.19n 0 8.24n {vdd} 13.19n {vdd} 13.24n 0 18.19n 0 18.24n {vdd})
Rd0 d0_src d0 100
Rd1 d1_src d1 100
Rd2 d2_src d2 100
Rd3 d3_src d3 100
Rd4 d4_src d4 100
Rd5 d5_src d5 100
Rd6 d6_src d6 100
Rd7 d7_src d7 100

* DEVICES UNDER TEST
Xgen ck ckb rstb qsel 0 0 ci cib cf cfb c4 c4b c8 vdd 0 tx_clkgen
Xser d0 d1 d2 d3 d4 d5 d6 d7 ci cib c4 c4b c8 de do vdd 0 tx_ser

* DATA AND CLOCK LANES
Xreg vbn vdd vs vdd 0 tx_vreg
Xdrv de do ci cib vdd vs pad vdd 0 tx_drv
Xpad pad vdd 0 io_pad
Xterm pad 0 rx_term
Xclock cf cfb vdd vdd vbn padp padn vdd 0 tx_clock
Xtermp padp 0 rx_term
Xtermn padn 0 rx_term

* WIRE LOADS
Cci ci 0 10f $ 100 um route to the serialiser and driver
Ccib cib 0 10f
Ccf cf 0 20f $ 200 um route to the two clock lanes
Ccfb cfb 0 20f
Cc8 c8 0 30f $ RTL clock root
Cde de 0 4f $ 40 um to tx_drv
Cdo do 0 4f
Cvs vs 0 10f $ regulator output strap

.tran 2p 29n

.control
run
linearize v(ci) v(de) v(do) v(vdd)
let half = v(vdd)[0]/2
let dt = time[1] - time[0]
let word = vector(4)
let word[0] = 75
let word[1] = 180
let word[2] = 15
let word[3] = 230

* SIXTH RISING EDGE OF CI
* It falls near 7.5 ns, so the search starts at 6.9 ns, while ci is high or just low,
* and gives up after 2 ns.
let i = floor(6.9e-9/dt)
let edge = 0
repeat 1000
  if edge = 0
    if v(ci)[i] >= half
      if v(ci)[i-1] < half
        let edge = i
      end
    end
  end
  let i = i + 1
end

* BITS AS TX_DRV SHOWS THEM
* Word k puts d(2j) on de in the ci high phase that starts at ci rising edge 6+4k+j and
* d(2j+1) on do in the low phase after it. Each is sampled in the middle of its phase.
let errors = 0
let bits = 0
let k = 0
repeat 4
  let j = 0
  repeat 4
    let step = 4*k + j
    let at_high = edge + floor((step*1.25e-9 + 312.5e-12)/dt + 0.5)
    let at_low = edge + floor((step*1.25e-9 + 937.5e-12)/dt + 0.5)
    let even = floor(word[k]/2^(2*j)) - 2*floor(word[k]/2^(2*j+1))
    let odd = floor(word[k]/2^(2*j+1)) - 2*floor(word[k]/2^(2*j+2))
    let got_even = 0
    let got_odd = 0
    if v(de)[at_high] > half
      let got_even = 1
    end
    if v(do)[at_low] > half
      let got_odd = 1
    end
    let errors = errors + abs(got_even - even) + abs(got_odd - odd)
    let bits = bits + 2
    let j = j + 1
  end
  let k = k + 1
end
if edge = 0
  let errors = bits
end
echo "errors = $&errors"
echo "bits = $&bits"
.endc
.end
