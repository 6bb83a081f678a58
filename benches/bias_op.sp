bias_op: bias operating point

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 50u

Xbias iref vbn vbp vdd vss bias

.control
set num_threads=1
op
let vbn_mv = v(vbn)*1000
let vbp_mv = v(vbp)*1000
let ibn_ua = abs(@n.xbias.xmn2.nsg13_lv_nmos[ids])*1e6
let ibp_ua = abs(@n.xbias.xmp0.nsg13_lv_pmos[ids])*1e6
echo "vbn_mv = $&vbn_mv"
echo "vbp_mv = $&vbp_mv"
echo "ibn_ua = $&ibn_ua"
echo "ibp_ua = $&ibp_ua"
.endc
.end
