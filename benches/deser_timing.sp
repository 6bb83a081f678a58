rx_deser load window against the rx_clkdiv word clock at the extreme bit clock offsets

.param skew=-100p
.param period=1250p edge=37.5p start=1n qdelay=130p

Vdd vdd 0 {vdd}

* TAP-8 CLOCK INTO RX_CLKDIV
Vtap tap_ck_src 0 PULSE(0 {vdd} {start-edge/2} {edge} {edge} {period/2-edge} {period})
Vtapb tap_ckb_src 0 PULSE(0 {vdd} {start+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rtap tap_ck_src tap_ck 50
Rtapb tap_ckb_src tap_ckb 50

* BIT CLOCK, OFFSET BY SKEW
Vbit bit_ck_src 0 PULSE(0 {vdd} {start+skew-edge/2} {edge} {edge} {period/2-edge} {period})
Vbitb bit_ckb_src 0 PULSE(0 {vdd} {start+skew+period/2-edge/2} {edge} {edge} {period/2-edge} {period})
Rbit bit_ck_src bit_ck 50
Rbitb bit_ckb_src bit_ckb 50

* RESET, RELEASED BETWEEN DIVIDER EDGES
Vrst rstb 0 PWL(0 0 3.3n 0 3.35n {vdd})

* SAMPLER OUTPUTS
* PRBS7 from the all-ones seed, bit 2j on qe after bit clock edge j and bit 2j+1 on qo after
* the following ckb edge, each qdelay after its clock.
Vqe qe_src 0 PWL(
+ 0n 0 0.0375n {vdd} 5n {vdd} 5.0375n 0 12.5n 0 12.5375n {vdd}
+ 13.75n {vdd} 13.7875n 0 20n 0 20.0375n {vdd} 22.5n {vdd} 22.5375n 0
+ 27.5n 0 27.5375n {vdd} 28.75n {vdd} 28.7875n 0 30n 0 30.0375n {vdd}
+ 31.25n {vdd} 31.2875n 0 35n 0 35.0375n {vdd} 40n {vdd} 40.0375n 0
+ 42.5n 0 42.5375n {vdd} 43.75n {vdd} 43.7875n 0 47.5n 0 47.5375n {vdd}
+ 48.75n {vdd} 48.7875n 0 50n 0 50.0375n {vdd} 52.5n {vdd} 52.5375n 0
+ 55n 0 55.0375n {vdd} 58.75n {vdd} 58.7875n 0 60n 0 60.0375n {vdd}
+ 61.25n {vdd} 61.2875n 0 62.5n 0 62.5375n {vdd} 63.75n {vdd} 63.7875n 0
+ 66.25n 0 66.2875n {vdd} 72.5n {vdd} 72.5375n 0 73.75n 0 73.7875n {vdd}
+ 75n {vdd} 75.0375n 0
+ ) td={start+skew+qdelay-edge/2}
Vqo qo_src 0 PWL(
+ 0n 0 0.0375n {vdd} 3.75n {vdd} 3.7875n 0 7.5n 0 7.5375n {vdd}
+ 8.75n {vdd} 8.7875n 0 11.25n 0 11.2875n {vdd} 12.5n {vdd} 12.5375n 0
+ 15n 0 15.0375n {vdd} 17.5n {vdd} 17.5375n 0 18.75n 0 18.7875n {vdd}
+ 21.25n {vdd} 21.2875n 0 22.5n 0 22.5375n {vdd} 23.75n {vdd} 23.7875n 0
+ 25n 0 25.0375n {vdd} 27.5n {vdd} 27.5375n 0 28.75n 0 28.7875n {vdd}
+ 33.75n {vdd} 33.7875n 0 35n 0 35.0375n {vdd} 37.5n {vdd} 37.5375n 0
+ 41.25n 0 41.2875n {vdd} 43.75n {vdd} 43.7875n 0 45n 0 45.0375n {vdd}
+ 46.25n {vdd} 46.2875n 0 48.75n 0 48.7875n {vdd} 50n {vdd} 50.0375n 0
+ 51.25n 0 51.2875n {vdd} 55n {vdd} 55.0375n 0 56.25n 0 56.2875n {vdd}
+ 60n {vdd} 60.0375n 0 62.5n 0 62.5375n {vdd} 65n {vdd} 65.0375n 0
+ 67.5n 0 67.5375n {vdd} 68.75n {vdd} 68.7875n 0 70n 0 70.0375n {vdd}
+ 71.25n {vdd} 71.2875n 0 72.5n 0 72.5375n {vdd} 73.75n {vdd} 73.7875n 0
+ 75n 0 75.0375n {vdd}
+ ) td={start+skew+period/2+qdelay-edge/2}
Rqe qe_src qe 50
Rqo qo_src qo 50
Cqe qe 0 3f
Cqo qo 0 3f

* DEVICES UNDER TEST
Xdivider tap_ck tap_ckb rstb q4 vdd 0 rx_clkdiv
Xdeser qe qo bit_ck bit_ckb q4 r0 r1 r2 r3 r4 r5 r6 r7 vdd 0 rx_deser

* LOADS
* q4 also reaches fifteen other rx_deser inputs (about 2 fF each), 1 mm of route and the
* RTL clock root.
Cq4 q4 0 140f
Cr0 r0 0 5f
Cr1 r1 0 5f
Cr2 r2 0 5f
Cr3 r3 0 5f
Cr4 r4 0 5f
Cr5 r5 0 5f
Cr6 r6 0 5f
Cr7 r7 0 5f

.control
compose sent values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1
+ 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1
let errors = 0

foreach code 0 31
  if $code = 0
    alterparam skew=-100p
  else
    alterparam skew=130p
  end
  reset
  tran 2p 82n

  meas tran supply find v(vdd) at=1n
  let half = supply/2
  let period = 1.25e-9

  * SLACK AT THE WORD REGISTER
  let setup = 1
  let hold = 1
  let received = vector(104)
  let word = 0
  repeat 13
    let edge = word + 2
    let tload = 0
    meas tran tload when v(xdeser.load)=$&half rise=$&edge
    let before = tload - period
    let after = tload + period
    foreach node even1 even2 even3 even4 odd1 odd2 odd3 odd4
      let change = -1
      meas tran change when v(xdeser.$node)=$&half cross=last from=$&before to=$&tload
      if change > 0
        if tload - change < setup
          let setup = tload - change
        end
      end
      let change = -1
      meas tran change when v(xdeser.$node)=$&half cross=1 from=$&tload to=$&after
      if change > 0
        if change - tload < hold
          let hold = change - tload
        end
      end
    end

    * WORD AFTER THE LOAD
    let sample = tload + 0.8e-9
    let bit = 0
    foreach out r0 r1 r2 r3 r4 r5 r6 r7
      meas tran level find v($out) at=$&sample
      let received[8*word+bit] = 0
      if level > half
        let received[8*word+bit] = 1
      end
      let bit = bit + 1
    end
    let word = word + 1
  end

  * WORDS WRONG AT THE BEST ROTATION
  let best = 13
  let offset = 0
  repeat 25
    let wrong = 0
    let word = 0
    repeat 13
      let bad = 0
      let bit = 0
      repeat 8
        let index = 8*word + bit
        if received[index] ne sent[offset+index]
          let bad = 1
        end
        let bit = bit + 1
      end
      let wrong = wrong + bad
      let word = word + 1
    end
    if wrong < best
      let best = wrong
    end
    let offset = offset + 1
  end
  let errors = errors + best

  let setup_ps = setup*1e12
  let hold_ps = hold*1e12
  echo "setup{$code}_ps = $&setup_ps"
  echo "hold{$code}_ps = $&hold_ps"
end

echo "errors = $&errors"
.endc
.end
