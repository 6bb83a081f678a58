deskew_decode: bit_clkbuf's load-switch gates against its code, at the operating point of every code

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Iref vdd iref 50u
Xbias iref vbn vbp vdd 0 bias

* SPINE TAP AT REST
Vsp sp 0 0.155
Vsn sn 0 0.155
Rsp sp ip 31
Rsn sn an 31

* DESKEW CODE
* One swept source carries the code, and each bit reaches the buffer through the 1 kohm that
* stands for the logic's output, as in the deskew bench. The sweep sits a quarter code above each
* integer so that floor() never meets a rounding edge.
Vcode code 0 0
Bk0 k0s 0 V = {vdd}*(floor(v(code)) - 2*floor(v(code)/2))
Bk1 k1s 0 V = {vdd}*(floor(v(code)/2) - 2*floor(v(code)/4))
Bk2 k2s 0 V = {vdd}*(floor(v(code)/4) - 2*floor(v(code)/8))
Bk3 k3s 0 V = {vdd}*(floor(v(code)/8) - 2*floor(v(code)/16))
Bk4 k4s 0 V = {vdd}*floor(v(code)/16)
Rk0 k0s k0 1k
Rk1 k1s k1 1k
Rk2 k2s k2 1k
Rk3 k3s k3 1k
Rk4 k4s k4 1k

Xdut ip an k0 k1 k2 k3 k4 vbn ck ckb vdd 0 bit_clkbuf

* SAMPLER AND DESER CLOCK PINS
Cck ck 0 60f
Cckb ckb 0 60f

.control
set num_threads=1
dc vcode 0.25 31.25 1

* EXPECTED GATES
* Stage A's binary loads follow k0..k2, and k3, k4 make the thermometer t1 = k3 or k4, t2 = k4,
* t3 = k3 and k4.
let code = floor(v(code))
let bit3 = floor(code/8) - 2*floor(code/16)
let bit4 = floor(code/16)
let half = v(vdd)/2
let want_s0 = code - 2*floor(code/2)
let want_s1 = floor(code/2) - 2*floor(code/4)
let want_s2 = floor(code/4) - 2*floor(code/8)
let want_t1 = (bit3 + bit4) gt 0
let want_t2 = bit4
let want_t3 = bit3*bit4

* ERRORS
let wrong = 0*code
foreach gate s0 s1 s2 t1 t2 t3
  let high = v(xdut.$gate) gt half
  let wrong = wrong + (high ne want_$gate)
end
let errors = mean(wrong)*length(wrong)
let codes_wrong = mean(wrong gt 0)*length(wrong)
echo "errors = $&errors"
echo "codes_wrong = $&codes_wrong"
print code wrong v(xdut.s0) v(xdut.s1) v(xdut.s2) v(xdut.t1) v(xdut.t2) v(xdut.t3) > decode_table.txt
.endc

.end
