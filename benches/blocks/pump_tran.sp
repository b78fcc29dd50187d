Charge pump pulses into the loop filter
.options method=trap

* Supplies and controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vcpen cpen 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}

* Release hold after the operating point, so vctrl starts at vref
vhold holdsrc 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)
rhold holdsrc hold 50

* Reset pulses of 150 ps at 200 MHz, 30 ps edges, through 50 Ohm
vup upsrc 0 pulse(0 {vdd} 3n 30p 30p 120p 5n)
vupb upbsrc 0 pulse({vdd} 0 3n 30p 30p 120p 5n)
vdn dnsrc 0 pulse(0 {vdd} 3n 30p 30p 120p 5n)
vdnb dnbsrc 0 pulse({vdd} 0 3n 30p 30p 120p 5n)
rup upsrc up 50
rupb upbsrc upb 50
rdn dnsrc dn 50
rdnb dnbsrc dnb 50

* Bias, pump and filter
xbias vdd 0 en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xpump vdd 0 iref_cp up upb dn dnb cpen hold sel1 sel0 vref vctrl charge_pump
vsense vctrl vf 0
xfilter vf 0 loop_filter
cvaractor vf 0 0.17p                ; estimated varactor, pump input and wiring on vctrl

* Receivers of the other bias outputs (estimated, NMOS diodes)
xlvco iref_vco iref_vco 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4
xldet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=2u

.control

* Run both pulses, as in lock, and measure after the servo and idle buffer settle
tran 1p 101n 0 5p
setplot const
let vs = vecmax(tran1.v(vdd))
setplot tran1
meas tran qnet integ i(vsense) from=50.5n to=100.5n
meas tran vstart find v(xfilter.zero) at=50.5n
meas tran vend find v(xfilter.zero) at=100.5n
meas tran ipeak max i(vsense) from=50.5n to=100.5n
meas tran ivalley min i(vsense) from=50.5n to=100.5n
let value = qnet/10*1e15
echo "net_charge_fc = $&value"
let value = (vend - vstart)*1e6/10
echo "c1_step_uv = $&value"
let value = ipeak*1e6
echo "both_peak_ua = $&value"
let value = ivalley*1e6
echo "both_valley_ua = $&value"

* Run up pulses alone
alter @vdn[pulse] = [ 0 0 3n 30p 30p 120p 5n ]
alter @vdnb[pulse] = [ $&vs $&vs 3n 30p 30p 120p 5n ]
tran 1p 31n 0 5p
meas tran qup integ i(vsense) from=10.5n to=30.5n
meas tran ipeak max i(vsense) from=10.5n to=30.5n
let value = qup/4*1e15
echo "up_charge_fc = $&value"
let value = qup/4/150p*1e6
echo "up_pulse_ua = $&value"
let value = ipeak*1e6
echo "up_peak_ua = $&value"

* Run dn pulses alone
alter @vup[pulse] = [ 0 0 3n 30p 30p 120p 5n ]
alter @vupb[pulse] = [ $&vs $&vs 3n 30p 30p 120p 5n ]
alter @vdn[pulse] = [ 0 $&vs 3n 30p 30p 120p 5n ]
alter @vdnb[pulse] = [ $&vs 0 3n 30p 30p 120p 5n ]
tran 1p 31n 0 5p
meas tran qdn integ i(vsense) from=10.5n to=30.5n
meas tran ivalley min i(vsense) from=10.5n to=30.5n
let value = -qdn/4*1e15
echo "dn_charge_fc = $&value"
let value = -qdn/4/150p*1e6
echo "dn_pulse_ua = $&value"
let value = -ivalley*1e6
echo "dn_peak_ua = $&value"
let value = tran1.qnet/10/(tran2.qup/4)*150
echo "offset_equivalent_ps = $&value"
.endc
.end
