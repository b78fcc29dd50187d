Bias and reference operating point
.options method=trap

* Supplies
vdd vdd 0 {vdd}
ven en 0 {vdd}

* Bias block into NMOS diodes like those of the receiving blocks
xdut vdd 0 en vref cp vco cml buf det vref_bias
vcp cp cpd 0
vvco vco vcod 0
vcml cml cmld 0
vbuf buf bufd 0
vdet det detd 0
xlcp cpd cpd 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlvco vcod vcod 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlcml cmld cmld 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlbuf bufd bufd 0 0 sg13_lv_nmos w=8u l=2u ng=4
xldet detd detd 0 0 sg13_lv_nmos w=2u l=2u

* Start the solver from the zero-current state, so the start-up has to pull the core out of it
.nodeset v(xdut.pg)={vdd} v(xdut.ng)=0 v(xdut.vrg)={vdd} v(vref)=0

.control

* Report the operating point with en high
op
let value = v(vref)
echo "vref_v = $&value"
let value = v(xdut.ng)
echo "core_vgs_v = $&value"
let value = i(vcp)*1e6
echo "iref_cp_ua = $&value"
let value = i(vvco)*1e6
echo "iref_vco_ua = $&value"
let value = i(vcml)*1e6
echo "iref_cml_ua = $&value"
let value = i(vbuf)*1e6
echo "iref_buf_ua = $&value"
let value = i(vdet)*1e6
echo "iref_det_ua = $&value"
let value = v(cp)
echo "iref_cp_pin_v = $&value"
let value = (-i(vdd) - i(vcp) - i(vvco) - i(vcml) - i(vbuf) - i(vdet))*1e6
echo "own_supply_ua = $&value"
let value = -i(vdd)*1e6
echo "total_supply_ua = $&value"

* Report the supply sensitivity of vref, 5% each way
let supply = v(vdd)
setplot const
let vlow = op1.supply*0.95
let vhigh = op1.supply*1.05
alter vdd dc = $&vlow
alter ven dc = $&vlow
op
let vref_low = v(vref)
alter vdd dc = $&vhigh
alter ven dc = $&vhigh
op
let vref_high = v(vref)
let value = (vref_high - op2.vref_low)*1e3
echo "vref_supply_mv = $&value"

* Check that en low leaves every output dead
alter vdd dc = $&const.vhigh
alter ven dc = 0
op
let value = v(vref)
echo "off_vref_v = $&value"
let value = (i(vcp) + i(vvco) + i(vcml) + i(vbuf) + i(vdet))*1e6
echo "off_outputs_ua = $&value"
let value = -i(vdd)*1e6
echo "off_supply_ua = $&value"
.endc
.end
