* coilclk loop on transistors
.include $ROOT/circuits/coilclk.spice

* Newton tolerances loosened from the defaults cut the iterations a time point by a quarter,
* which the whole-loop run needs. Phase errors are read from edges to about 1 ps.
.options reltol=2e-3 vntol=1e-5 abstol=1e-10

.param ref_delay=0.5n
.param stop_time=1.0u
.csparam vdd_level={vdd}
.csparam stop_time={stop_time}

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* reference, 200 MHz through 50 Ohm with 100 ps edges
vref ref_source 0 pulse(0 {vdd} {ref_delay} 100p 100p 2.4n 5n)
rref ref_source ref_in 50

* the IP
xip vdd 0 vdd_vco ref_in clk_outp clk_outn clk_logic fb_div2 cmp_out win_bad
+ band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 icp_sel1 icp_sel0
+ hold cp_en det_en amp_code3 amp_code2 amp_code1 amp_code0 out_sel1 out_sel0 div_rst ldo_en
+ coilclk

* converter clock input
cload_p clk_outp 0 150f
cload_n clk_outn 0 150f

* Bridge the logic's inputs at half the supply. Equal thresholds keep the bridge from
* passing an unknown state, which the logic would see as a second clock edge.
ain [clk_logic fb_div2 cmp_out win_bad] [clk_d fb_d cmp_d win_bad_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* reset and register writes (band 9, then manual band mode)
astim [power_on_d rst_n_d addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/loop.stim"

* control logic
actrl [clk_d rst_n_d fb_d cmp_d win_bad_d addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_logic cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_d ldo_en_logic rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/coilclk_ctrl.vvp"] delay=10p

* The co-simulated logic gives its reset values only after time zero, so a
* 1 ns power-on pulse holds ldo_en and hold at those values through the
* operating point.
aldo_por [ldo_en_logic power_on_d] ldo_en_d power_on_or
ahold_por [hold_logic power_on_d] hold_d power_on_or
.model power_on_or d_or rise_delay=5p fall_delay=5p

* Drive the IP's control pins through 500 Ohm, which stands for the output
* resistance of the logic's cells.
aout [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+     icp1_d icp0_d hold_d cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+     div_rst_d ldo_en_d locked_d cal_done_d cal_fail_d]
+    [dband3 dband2 dband1 dband0 dtail5 dtail4 dtail3 dtail2 dtail1 dtail0
+     dicp1 dicp0 dhold dcp_en ddet_en damp3 damp2 damp1 damp0 dout1 dout0
+     ddiv_rst dldo_en locked cal_done cal_fail] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rband3 dband3 band3 500
rband2 dband2 band2 500
rband1 dband1 band1 500
rband0 dband0 band0 500
rtail5 dtail5 tail5 500
rtail4 dtail4 tail4 500
rtail3 dtail3 tail3 500
rtail2 dtail2 tail2 500
rtail1 dtail1 tail1 500
rtail0 dtail0 tail0 500
ricp1 dicp1 icp_sel1 500
ricp0 dicp0 icp_sel0 500
rhold dhold hold 500
rcp_en dcp_en cp_en 500
rdet_en ddet_en det_en 500
ramp3 damp3 amp_code3 500
ramp2 damp2 amp_code2 500
ramp1 damp1 amp_code1 500
ramp0 damp0 amp_code0 500
rout1 dout1 out_sel1 500
rout0 dout0 out_sel0 500
rdiv_rst ddiv_rst div_rst 500
rldo_en dldo_en ldo_en 500

* kick the tank out of balance
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
pre_set num_threads=1
save v(xip.ref) v(xip.fb) v(hold) v(xip.vctrl) v(det_en) v(cp_en) v(locked) v(cal_fail)
+ v(tail5) v(tail4) v(tail3) v(tail2) v(tail1) v(tail0) v(xip.tankp) v(xip.tankn)
+ v(clk_outp) v(clk_outn) i(vdd) i(vvco) v(band3) v(band2) v(band1) v(band0) v(cmp_out) v(win_bad)
+ v(clk_logic) v(xip.det) v(xip.rep) v(xip.refp) v(xip.refn) v(div_rst)
tran 3p $&stop_time 0 3p
rusage trantime
let stop_ns = stop_time*1e9
echo "loop_stop_ns = $&stop_ns"

* calibration and release
let half = vdd_level/2
meas tran det_rise when v(det_en)=half rise=1
meas tran det_fall when v(det_en)=half fall=1
meas tran hold_fall when v(hold)=half fall=1
let code = 32*(v(tail5) gt half) + 16*(v(tail4) gt half) + 8*(v(tail3) gt half) + 4*(v(tail2) gt half) + 2*(v(tail1) gt half) + (v(tail0) gt half)
meas tran tail_code find code at=hold_fall
let cal_ns = (det_fall - det_rise)*1e9
echo "cal_ns = $&cal_ns"
echo "tail_code = $&tail_code"

* tail steps during calibration, sampled mid-step
let previous = 63
let steps = 0
let t = det_rise + 15n
while t lt det_fall
  meas tran sample find code at=$&t
  let now = floor(sample + 0.5)
  if now ne previous
    echo "tail step at $&t s: $&previous to $&now"
    let steps = steps + 1
    let previous = now
  end
  let t = t + 10n
end
echo "cal_tail_changes = $&steps"
meas tran cal_fail_end find v(cal_fail) at=hold_fall
let cal_failed = cal_fail_end gt half
echo "cal_failed = $&cal_failed"

* state at the end
let window = 100n
let from_time = stop_time - window
meas tran vctrl_end avg v(xip.vctrl) from=$&from_time to=$&stop_time
meas tran ivdd avg i(vdd) from=$&from_time to=$&stop_time
meas tran ivco avg i(vvco) from=$&from_time to=$&stop_time
meas tran swing pp v(clk_outp) from=$&from_time to=$&stop_time
let power_mw = -1000*vdd_level*(ivdd + ivco)
let vdd_ma = -1000*ivdd
let vco_ma = -1000*ivco
echo "vctrl_end_v = $&vctrl_end"
echo "power_mw = $&power_mw"
echo "vdd_ma = $&vdd_ma"
echo "vdd_vco_ma = $&vco_ma"
echo "clk_outp_swing_v = $&swing"
meas tran locked_end find v(locked) at=$&stop_time
echo "locked_flag = $&locked_end"

* edges for the lock-time measurement
linearize v(xip.ref) v(xip.fb) v(hold)
wrdata loop_edges.txt v(xip.ref) v(xip.fb) v(hold)
wrdata loop_vctrl.txt v(xip.vctrl)
.endc

.end
