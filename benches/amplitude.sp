* coilclk amplitude calibration

.param band=8
.param amp_code=11
.param stop_limit=260n
.csparam stop_limit={stop_limit}

* Step 3 ps at ff_1v26_m40C
* With the switch terminals settled, the transient at ff stops with "timestep too small" at vref
* within 1 ns of the tail's full-scale step at a 4 ps or 5 ps maximum step, and runs at 3 ps.
.param max_step={vdd_vco > 0.975 ? 3e-12 : 4e-12}
.csparam max_step={max_step}

* Keep the Sparse solver
* KLU with a 1 TOhm shunt saved about 3 s of a 170 s run, but with it the run at ss_1v14_125C
* in band 5 stopped with "timestep too small" at 13 ns, which Sparse runs at the same step.
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* bias, enabled from the start
xbias vdd 0 vdd vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ output buffer bias input

* oscillator, coil and filter
xvco vdd_vco 0 tankp tankn vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 iref_vco vco_core
xcoil tankp tankn vdd_vco 0 coil
xfilter vctrl 0 loop_filter
cw_vctrl vctrl 0 20f $ wiring, as in the top level

* Hold vctrl at vref through the pump's hold switch
* This is the only part of the pump that acts during calibration, so the rest is left out.
xhold vctrl vdd vref 0 sg13_lv_nmos w=4u l=0.13u

* first divider on the tank, loaded by the converter's input
xdiv2 vdd 0 tankp tankn iref_cml div2p div2n cml_div2
cw_div2p div2p 0 8f $ wiring, as in the top level
cw_div2n div2n 0 8f $ wiring, as in the top level
cconv_p div2p 0 10f $ estimated converter input
cconv_n div2n 0 10f $ estimated converter input

* amplitude detection
xdet vdd_vco 0 tankp tankn vdd_vco det_en iref_det det rep val rep_l peak_detector
xampref vdd 0 det_en rep rep_l vref amp_code3 amp_code2 amp_code1 amp_code0 refp refn amp_reference
xcmp vdd 0 clk_logic det_en det val refp refn cmp_out comparator
cw_det det 0 3f $ wiring, as in the top level
cw_rep rep 0 3f $ wiring, as in the top level
cw_val val 0 3f $ wiring, as in the top level
cw_rep_l rep_l 0 3f $ wiring, as in the top level
cw_cmp cmp_out 0 10f $ wiring and the logic's input

* Clock the logic through 50 Ohm, at 4 GHz until calibration starts and at 100 MHz after
* The logic only counts cycles before calibration, so its reset, three register writes and bias
* wait take 2 ns at 4 GHz. Calibration starts on the edge at 2 ns and one more fast edge passes
* the first cycle of the hold, so the tail holds its previous code for 3 ns instead of 20 ns. The
* 100 MHz clock starts with the edge at full_scale_at that steps the tail to full scale, and from
* there the full-scale cycles and every decision keep the IP's timing. The comparator fires on
* the falling edges, the first decision 15 ns after the full-scale step.
.param full_scale_at=5n
vclk_start clk_start 0 pwl(0 0 0.2375n 0 0.2625n {vdd} 0.3625n {vdd} 0.3875n 0 0.4875n 0 0.5125n {vdd} 0.6125n {vdd} 0.6375n 0 0.7375n 0 0.7625n {vdd} 0.8625n {vdd} 0.8875n 0
+ 0.9875n 0 1.0125n {vdd} 1.1125n {vdd} 1.1375n 0 1.2375n 0 1.2625n {vdd} 1.3625n {vdd} 1.3875n 0 1.4875n 0 1.5125n {vdd} 1.6125n {vdd} 1.6375n 0
+ 1.7375n 0 1.7625n {vdd} 1.8625n {vdd} 1.8875n 0 1.9875n 0 2.0125n {vdd} 2.1125n {vdd} 2.1375n 0 2.2375n 0 2.2625n {vdd} 2.3625n {vdd} 2.3875n 0)
vclk_run clk_source clk_start pulse(0 {vdd} {full_scale_at-25p} 50p 50p 4.95n 10n)
rclk clk_source clk_logic 50
cw_clk clk_logic 0 15f $ wiring, as in the top level

* Write CTRL (manual band), BAND and AMP once the logic's reset synchroniser has let go
* The register port is driven from the bench through 500 Ohm, with the data bits taken from
* the band and amp_code parameters. The writes change on the falling clock edges and are captured
* on the edges at 0.75, 1 and 1.25 ns. The reset pin falls after time zero, because the
* co-simulated logic sees no edge on a pin that is low from the start and would leave reset undone.
.param ctrl_value=1
.func bit(value, position) {floor(value/2**position) - 2*floor(value/2**(position+1))}
vrst rst_source 0 pwl(0 {vdd} 0.025n {vdd} 0.05n 0 0.125n 0 0.15n {vdd})
vwrite write_source 0 pwl(0 0 0.6125n 0 0.6375n {vdd} 1.3625n {vdd} 1.3875n 0)
vaddr0 addr0_source 0 pwl(0 0 0.8625n 0 0.8875n {vdd} 1.1125n {vdd} 1.1375n 0)
vaddr1 addr1_source 0 pwl(0 0 1.1125n 0 1.1375n {vdd} 1.3625n {vdd} 1.3875n 0)
vdata0 data0_source 0 pwl(0 0 0.6125n 0 0.6375n {vdd*bit(ctrl_value,0)} 0.8625n {vdd*bit(ctrl_value,0)} 0.8875n {vdd*bit(band,0)} 1.1125n {vdd*bit(band,0)} 1.1375n {vdd*bit(amp_code,0)} 1.3625n {vdd*bit(amp_code,0)} 1.3875n 0)
vdata1 data1_source 0 pwl(0 0 0.6125n 0 0.6375n {vdd*bit(ctrl_value,1)} 0.8625n {vdd*bit(ctrl_value,1)} 0.8875n {vdd*bit(band,1)} 1.1125n {vdd*bit(band,1)} 1.1375n {vdd*bit(amp_code,1)} 1.3625n {vdd*bit(amp_code,1)} 1.3875n 0)
vdata2 data2_source 0 pwl(0 0 0.6125n 0 0.6375n {vdd*bit(ctrl_value,2)} 0.8625n {vdd*bit(ctrl_value,2)} 0.8875n {vdd*bit(band,2)} 1.1125n {vdd*bit(band,2)} 1.1375n {vdd*bit(amp_code,2)} 1.3625n {vdd*bit(amp_code,2)} 1.3875n 0)
vdata3 data3_source 0 pwl(0 0 0.6125n 0 0.6375n {vdd*bit(ctrl_value,3)} 0.8625n {vdd*bit(ctrl_value,3)} 0.8875n {vdd*bit(band,3)} 1.1125n {vdd*bit(band,3)} 1.1375n {vdd*bit(amp_code,3)} 1.3625n {vdd*bit(amp_code,3)} 1.3875n 0)
rrst rst_source rst_n 500
rwrite write_source reg_write 500
raddr0 addr0_source addr0 500
raddr1 addr1_source addr1 500
rdata0 data0_source data0 500
rdata1 data1_source data1 500
rdata2 data2_source data2 500
rdata3 data3_source data3 500

* Take the operating point with the detection path enabled at the calibration's codes
* The path's own settling after det_en, 35 ns from a disabled state, is judged by the amp_enable
* bench. Here det_en, the amplitude code, the band and the held tail code start at the values
* calibration begins with, so the detector, reference and comparator start settled. The logic's
* reset still pulls det_en low until calibration starts at 2 ns, and the tank settles at the held
* code about 3.5 ns after its kick, before the full-scale step. held_tail is the logic's reset
* value of TAIL.
.param held_tail=23
.ic v(det_en)={vdd}
.ic v(amp_code3)={vdd*bit(amp_code,3)} v(amp_code2)={vdd*bit(amp_code,2)} v(amp_code1)={vdd*bit(amp_code,1)} v(amp_code0)={vdd*bit(amp_code,0)}
.ic v(band3)={vdd*bit(band,3)} v(band2)={vdd*bit(band,2)} v(band1)={vdd*bit(band,1)} v(band0)={vdd*bit(band,0)}
.ic v(tail5)={vdd*bit(held_tail,5)} v(tail4)={vdd*bit(held_tail,4)} v(tail3)={vdd*bit(held_tail,3)}
.ic v(tail2)={vdd*bit(held_tail,2)} v(tail1)={vdd*bit(held_tail,1)} v(tail0)={vdd*bit(held_tail,0)}

* Bridge the logic's inputs at half the supply. Equal thresholds keep the bridge from
* passing an unknown state, which the logic would take as a second clock edge.
ain [clk_logic rst_n cmp_out addr0 addr1 data0 data1 data2 data3 reg_write]
+   [clk_d rst_n_d cmp_d addr0_d addr1_d data0_d data1_d data2_d data3_d write_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alow low_d constant_low
.model constant_low d_pulldown

* control logic, with no feedback count and no lock window during calibration
actrl [clk_d rst_n_d low_d cmp_d low_d low_d low_d addr1_d addr0_d
+      low_d low_d low_d low_d data3_d data2_d data1_d data0_d write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_d cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_d ldo_en_d rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/coilclk_ctrl_bench.vvp"] delay=10p

* Drive the control pins through 500 Ohm, the output resistance of the logic's cells.
aout [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+     det_en_d amp3_d amp2_d amp1_d amp0_d cal_done_d cal_fail_d]
+    [dband3 dband2 dband1 dband0 dtail5 dtail4 dtail3 dtail2 dtail1 dtail0
+     ddet_en damp3 damp2 damp1 damp0 cal_done cal_fail] output_bridge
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
rdet_en ddet_en det_en 500
ramp3 damp3 amp_code3 500
ramp2 damp2 amp_code2 500
ramp1 damp1 amp_code1 500
ramp0 damp0 amp_code0 500

* Kick the tank out of balance around ct
* A kick that also pulls the common mode 0.3 V below ct stopped the transient at ff_1v26_m40C.
.ic v(tankp)={vdd_vco+0.05} v(tankn)={vdd_vco-0.05}

* Start the clear bits' switch terminals where the band search leaves them
* The search runs the tail at full scale for about 26 us, so a clear bit's terminals self-bias on
* the full-scale swing. Starting them near vss would load the tank for hundreds of ns and hide the
* device voltages of a real calibration. Each corner's level (keyed on its vdd_vco) is the terminals'
* mean in band 0 after 160 ns at full scale, extrapolated along its drift (time constant 100-150 ns,
* within about 30 mV). A set bit's terminals sit at vss.
.param bank_settled={vdd_vco < 0.925 ? 0.34 : (vdd_vco < 0.975 ? 0.39 : 0.43)}
.ic v(xvco.b0p)={bank_settled*(1-bit(band,0))} v(xvco.b0n)={bank_settled*(1-bit(band,0))}
.ic v(xvco.b1p)={bank_settled*(1-bit(band,1))} v(xvco.b1n)={bank_settled*(1-bit(band,1))}
.ic v(xvco.b2p)={bank_settled*(1-bit(band,2))} v(xvco.b2n)={bank_settled*(1-bit(band,2))}
.ic v(xvco.b3p)={bank_settled*(1-bit(band,3))} v(xvco.b3n)={bank_settled*(1-bit(band,3))}

.control
set num_threads=1

* XSPICE devices force trtol to 1, which costs about 60% more CPU time
set xtrtol=7

* Run until calibration ends, then 9 ns more
* The print step of 1 ns sets the grid of the logic states written below. A 4 ps step reads the
* amplitude within 0.1% of a 3 ps step and costs about 20% less.
save v(tankp) v(tankn) v(det_en) v(cal_done) v(cal_fail) v(dtail5) v(dtail4) v(dtail3) v(dtail2) v(dtail1) v(dtail0) v(damp3) v(damp2) v(damp1) v(damp0)
save v(xvco.tail) v(vctrl) v(band3) v(band2) v(band1) v(band0) v(xvco.b0p) v(xvco.b0n) v(xvco.b1p) v(xvco.b1n) v(xvco.b2p) v(xvco.b2n) v(xvco.b3p) v(xvco.b3n)
stop when v(cal_done) > 0.6
tran 1n $&stop_limit 0 $&max_step
let done_time = time[length(time) - 1]
if done_time < stop_limit
  let end_time = done_time + 9n
  delete all
  stop when time > $&end_time
  resume
end

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="

* Write the logic states at 1 ns, and the tank and device voltages at every step
set wr_singlescale
set wr_vecnames
let tank = v(tankp) - v(tankn)
wrdata amplitude_tank.txt tank
wrdata amplitude_stress.txt v(tankp) v(tankn) v(xvco.tail) v(vctrl) v(band3) v(band2) v(band1) v(band0) v(xvco.b0p) v(xvco.b0n) v(xvco.b1p) v(xvco.b1n) v(xvco.b2p) v(xvco.b2n) v(xvco.b3p) v(xvco.b3n)
linearize v(det_en) v(cal_done) v(cal_fail) v(dtail5) v(dtail4) v(dtail3) v(dtail2) v(dtail1) v(dtail0) v(damp3) v(damp2) v(damp1) v(damp0)
wrdata amplitude_logic.txt v(det_en) v(cal_done) v(cal_fail) v(dtail5) v(dtail4) v(dtail3) v(dtail2) v(dtail1) v(dtail0) v(damp3) v(damp2) v(damp1) v(damp0)
.endc
.end
