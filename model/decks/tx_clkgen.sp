tx_clkgen: cf against ci at the eight (qsel, cd) settings, each static from reset

.param unit=625p
.csparam unit={unit}

* Settings to run, one bit each at 4*qsel + cd. The margin's supply-step runs need only the
* trained setting and tap 0 of its qsel, which they learn after training.
.param settings=255
.csparam settings={settings}

* dvdd moves the supply for the coarse taps' drift
.param dvdd=0
Vdd vdd 0 {vdd+dvdd}

* CLOCK AT THE DATA RATE
Vck ck_src 0 PULSE(0 {vdd} 0 37.5p 37.5p {unit/2-37.5p} {unit})
Vckb ckb_src 0 PULSE({vdd} 0 0 37.5p 37.5p {unit/2-37.5p} {unit})
Rck ck_src ck 50
Rckb ckb_src ckb 50

* RESET AND SETTING
Vrstb rstb_src 0 PWL(0 0 0.05n 0 0.1n {vdd})
Rrstb rstb_src rstb 200
Vqsel qsel 0 0
Vcd0 cd0 0 0
Vcd1 cd1 0 0

Xgen ck ckb rstb qsel cd0 cd1 ci cib cf cfb c4 c4b c8 vdd 0 tx_clkgen

* LOADS
* As in benches/tx_clocks.sp: the charge that tx_lane and tx_clock draw on a rising edge plus
* the route.
Cci ci 0 68f
Ccib cib 0 76f
Cc4 c4 0 10f
Cc4b c4b 0 8f
Cc8 c8 0 59f
Ccf cf 0 87f
Ccfb cfb 0 93f

* Plain Newton fails on this cell's operating point, as in tx_clocks.
.option noopiter

.control
set num_threads=1
let vsup = @vdd[dc]
let vhalf = vsup/2
let spread = 0
let failed = 0
* A .csparam can arrive a hair below its integer value, so the mask is rounded.
let mask = floor(settings + 0.5)

* SETTINGS
* Each setting is static from before reset, so cf never parks across a change. cf is read after
* ci's second and third rises, from 100 ps before each, since cf may lead ci at I and tap 0. The
* two reads agree within 0.2 ps at fast, and within 0.15 ps of reads on the third and fourth
* rises. ci's third rise comes 7 unit intervals after reset at 1.6 Gb/s and 7.25 at 2.0 Gb/s,
* and at (1, 3) the run ends 0.8 ns plus 8 unit intervals after it starts. The last edge read
* then comes 0.79 ns before the end at typical and 0.45 ns at slow at 1.6 Gb/s, and 0.60 ns at
* typical at 2.0 Gb/s. Every other setting stops earlier, by 75 ps for each coarse tap short of 3
* and by half a unit interval less 17.5 ps at I, which is less than a tap and Q add at any corner
* (76 and 309 ps at the least at 1.6 Gb/s, and Q 247 ps at typical at 2.0 Gb/s), so its margin
* is larger.
foreach q 0 1
  foreach c 0 1 2 3
    let index = 4*$q + $c
    if floor(mask/2^index) - 2*floor(mask/2^(index + 1)) eq 1
      let tstop = 0.8n + 8*unit - (3 - $c)*75p - (1 - $q)*(unit/2 - 17.5p)
      let level_qsel = $q*vsup
      let level_cd0 = ($c - 2*floor($c/2))*vsup
      let level_cd1 = floor($c/2)*vsup
      alter vqsel dc = $&level_qsel
      alter vcd0 dc = $&level_cd0
      alter vcd1 dc = $&level_cd1
      tran 1p $&tstop 0 20p

      let delay = vector(2)
      let cycle = 0
      repeat 2
        let count = 2 + cycle
        let tci = -1
        meas tran tci when v(ci)=$&vhalf rise=$&count > /dev/null
        let tfrom = tci - 100p
        let tcf = -1
        meas tran tcf when v(cf)=$&vhalf rise=1 td=$&tfrom > /dev/null
        let failed = failed + (tci lt 0) + (tcf lt tfrom)
        let delay[cycle] = tcf - tci
        let cycle = cycle + 1
      end

      let delay_ps = 0.5e12*(delay[0] + delay[1])
      let step = abs(delay[1] - delay[0])
      let spread = spread + (step gt spread)*(step - spread)
      echo "cf_delay_{$q}_{$c}_ps = $&delay_ps"
      destroy all
    end
  end
end

let cf_delay_spread_ps = 1e12*spread
if failed eq 0
  echo "cf_delay_spread_ps = $&cf_delay_spread_ps"
else
  echo "tx_clkgen: $&failed edge measurements failed"
end
.endc
.end
