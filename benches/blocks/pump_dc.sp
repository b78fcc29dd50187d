Charge pump DC currents and matching
.options method=trap

* Supplies and controls
vdd vdd 0 {vdd}
vddp vddp 0 {vdd}
ven en 0 {vdd}
vcpen cpen 0 {vdd}
vhold hold 0 0
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* Bias and pump
xbias vdd 0 en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xpump vddp 0 iref_cp up upb dn dnb cpen hold sel1 sel0 vref vctrl charge_pump

* Receivers of the other bias outputs (estimated, NMOS diodes)
xlvco iref_vco iref_vco 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4
xldet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=2u

* Control voltage held by the bench
vvc vctrl 0 0.6

.control

* Keep the supply level for the control sources
op
let supply = v(vdd)
setplot const
let vs = op1.supply

* Sweep the control voltage at the default code (400 uA), then at the top code (600 uA)
alter vsel1 dc = 0
alter vsel0 dc = $&vs
dc vvc 0.35 0.85 0.05
let iup = i(vvc)
alter vup dc = 0
alter vupb dc = $&vs
alter vdn dc = $&vs
alter vdnb dc = 0
dc vvc 0.35 0.85 0.05
let idn = -i(vvc)
alter vup dc = $&vs
alter vupb dc = 0
dc vvc 0.35 0.85 0.05
let inet = i(vvc)

alter vsel1 dc = $&vs
alter vdn dc = 0
alter vdnb dc = $&vs
dc vvc 0.35 0.85 0.05
let iup = i(vvc)
alter vup dc = 0
alter vupb dc = $&vs
alter vdn dc = $&vs
alter vdnb dc = 0
dc vvc 0.35 0.85 0.05
let idn = -i(vvc)
alter vup dc = $&vs
alter vupb dc = 0
dc vvc 0.35 0.85 0.05
let inet = i(vvc)
setplot const

* Report the worst matching in the window
let vc = dc1.v(vctrl)
let up400 = dc1.iup
let dn400 = dc2.idn
let net400 = dc3.inet
let up600 = dc4.iup
let dn600 = dc5.idn
let net600 = dc6.inet
let mis400 = 200*(up400 - dn400)/(up400 + dn400)
let mis600 = 200*(up600 - dn600)/(up600 + dn600)
let netpct400 = 200*net400/(up400 + dn400)
let netpct600 = 200*net600/(up600 + dn600)
print vc up400 dn400 mis400 netpct400
print vc up600 dn600 mis600 netpct600
let value = vecmin(up400)*1e6
echo "icp_up_min_ua = $&value"
let value = vecmax(up400)*1e6
echo "icp_up_max_ua = $&value"
let value = vecmin(dn400)*1e6
echo "icp_dn_min_ua = $&value"
let value = vecmax(dn400)*1e6
echo "icp_dn_max_ua = $&value"
let value = vecmax(abs(mis400))
echo "mismatch_pct = $&value"
let value = vecmax(abs(netpct400))
echo "net_mismatch_pct = $&value"
let value = vecmax(abs(mis600))
echo "mismatch_600ua_pct = $&value"
let value = vecmin(dn600)*1e6
echo "icp_dn_min_600ua_ua = $&value"
let value = vecmin(up600)*1e6
echo "icp_up_min_600ua_ua = $&value"

* Step the current code at 0.6 V with up alone on
alter vdn dc = 0
alter vdnb dc = $&vs
alter vsel1 dc = 0
alter vsel0 dc = 0
op
let icode = i(vvc)*1e6
echo "icp_code0_ua = $&icode"
alter vsel0 dc = $&vs
op
let icode = i(vvc)*1e6
echo "icp_code1_ua = $&icode"
alter vsel1 dc = $&vs
alter vsel0 dc = 0
op
let icode = i(vvc)*1e6
echo "icp_code2_ua = $&icode"
alter vsel0 dc = $&vs
op
let icode = i(vvc)*1e6
echo "icp_code3_ua = $&icode"
alter vsel0 dc = 0

* Check that en low stops both currents
alter vcpen dc = 0
op
let ioff = abs(i(vvc))*1e6
echo "off_up_ua = $&ioff"
alter vup dc = 0
alter vupb dc = $&vs
alter vdn dc = $&vs
alter vdnb dc = 0
op
let ioff = abs(i(vvc))*1e6
echo "off_dn_ua = $&ioff"

* Supply currents in the idle state at the default code
alter vcpen dc = $&vs
alter vsel1 dc = 0
alter vsel0 dc = $&vs
alter vdn dc = 0
alter vdnb dc = $&vs
op
let isupply = -i(vddp)*1e6
let ibias = -i(vdd)*1e6
let vrefv = v(vref)
let vpin = v(iref_cp)
echo "pump_supply_ua = $&isupply"
echo "bias_supply_ua = $&ibias"
echo "vref_v = $&vrefv"
echo "iref_pin_v = $&vpin"
.endc
.end
