Charge pump release from hold
.options method=trap

* Supplies and static controls
vdd vdd 0 {vdd}
ven en 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}

* Aligned reference and feedback clocks, 200 MHz through 50 Ohm
vref refsrc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rref refsrc ref_in 50
vfb fbsrc 0 pulse(0 {vdd} 1n 100p 100p 2.4n 5n)
rfb fbsrc fb_in 50

* Release hold and cp_en together 1 ns after the ref edge at 51 ns, as the logic does
vhold holdsrc 0 pwl(0 {vdd} 52n {vdd} 52.05n 0)
rhold holdsrc hold 500
vcpen cpensrc 0 pwl(0 0 52n 0 52.05n {vdd})
rcpen cpensrc cpen 500

* Clock buffers and their dividers
xrefbuf vdd 0 ref_in ref ref_buffer
xfbbuf vdd 0 fb_in fb ref_buffer
xlogicdiv vdd 0 ref 0 clk_logic clk_logicb cmos_div2
xfbdiv vdd 0 fb 0 fb_div2 fb_div2b cmos_div2

* Bias, detector, pump and filter
xbias vdd 0 en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xpfd vdd 0 ref fb 0 up upb dn dnb win_bad pfd
xpump vdd 0 iref_cp up upb dn dnb cpen hold sel1 sel0 vref vctrl charge_pump
vsense vctrl vf 0
xfilter vf 0 loop_filter
cwvf vf 0 20f                       ; wiring
cbad win_bad 0 5f                   ; logic input and wiring

* Receivers of the other bias outputs (estimated, NMOS diodes)
xlvco iref_vco iref_vco 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4
xldet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=2u

.control
pre_set num_threads=1
save v(vdd) i(vsense) v(vf) v(up) v(dn) v(cpen) v(hold)
+ v(xpump.gup) v(xpump.gupi) v(xpump.gdn) v(xpump.gdni)
+ @n.xpump.xmpsrc.nsg13_lv_pmos[ids] @n.xpump.xmnsnk.nsg13_lv_nmos[ids]

* Hold for 52 ns, then run 20 reference cycles after release
echo "running 52 ns of hold and 20 cycles after release"
tran 2p 153n 0 5p
let trel = 52n
let tref = 5n
let half = vecmax(v(vdd))/2

* Take the pump current from the source and sink while both flow through the idle branch
meas tran isrc avg @n.xpump.xmpsrc.nsg13_lv_pmos[ids] from=45n to=50n
meas tran isnk avg @n.xpump.xmnsnk.nsg13_lv_nmos[ids] from=45n to=50n
let icp = (abs(isrc) + abs(isnk))/2
let value = icp*1e6
echo "pump_current_ua = $&value"
let qlimit = icp*20p*1e15
echo "pump_20ps_charge_fc = $&qlimit"

* Integrate the charge into the filter over each cycle
echo "cycle charge into the filter (fC):"
let k = 0
let qmax = 0
let qsum = 0
let qlate = 0
while k < 20
  let t0 = trel + k*tref
  let t1 = t0 + tref
  meas tran qcycle integ i(vsense) from=$&t0 to=$&t1
  let qfc = qcycle*1e15
  echo "  cycle $&k: $&qfc"
  if abs(qfc) > qmax
    let qmax = abs(qfc)
  end
  let qsum = qsum + qfc
  if k >= 10
    let qlate = qlate + qfc
  end
  let k = k + 1
end
echo "pump_release_charge_fc = $&qmax"
echo "pump_release_total_fc = $&qsum"
let value = qlate/10/(icp*1e15)*1e12
echo "static_phase_error_ps = $&value"

* Measure the skew of each gate pair at the cycle 10 pulse, mid-rail
let td = trel + 10*tref + 3n
meas tran upon when v(xpump.gup)=half fall=1 td=$&td
meas tran upioff when v(xpump.gupi)=half rise=1 td=$&td
meas tran upoff when v(xpump.gup)=half rise=1 td=$&td
meas tran upion when v(xpump.gupi)=half fall=1 td=$&td
meas tran dnon when v(xpump.gdn)=half rise=1 td=$&td
meas tran dnioff when v(xpump.gdni)=half fall=1 td=$&td
meas tran dnoff when v(xpump.gdn)=half fall=1 td=$&td
meas tran dnion when v(xpump.gdni)=half rise=1 td=$&td
let skew_up = max(abs(upon - upioff), abs(upoff - upion))*1e12
let skew_dn = max(abs(dnon - dnioff), abs(dnoff - dnion))*1e12
echo "gate_skew_up_ps = $&skew_up"
echo "gate_skew_dn_ps = $&skew_dn"

* Find where each pair crosses, to show make-before-break
let gap_up = v(xpump.gup) - v(xpump.gupi)
let gap_dn = v(xpump.gdn) - v(xpump.gdni)
meas tran xup1 when gap_up=0 cross=1 td=$&td
meas tran xup2 when gap_up=0 cross=2 td=$&td
meas tran xdn1 when gap_dn=0 cross=1 td=$&td
meas tran xdn2 when gap_dn=0 cross=2 td=$&td
meas tran vxup1 find v(xpump.gup) at=xup1
meas tran vxup2 find v(xpump.gup) at=xup2
meas tran vxdn1 find v(xpump.gdn) at=xdn1
meas tran vxdn2 find v(xpump.gdn) at=xdn2
let value = max(vxup1, vxup2)
echo "up_pair_cross_v = $&value"
let value = min(vxdn1, vxdn2)
echo "dn_pair_cross_v = $&value"
let value = (upoff - upon)*1e12
echo "up_gate_pulse_ps = $&value"
let value = (dnoff - dnon)*1e12
echo "dn_gate_pulse_ps = $&value"

* Report the CPU time of the whole run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc
.end
