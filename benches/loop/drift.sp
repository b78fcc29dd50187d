* Oscillator drift from the ten-cycle run's start, at a still vctrl
.include @HEADER@
.include @NETLIST@
.include @PART@

* Newton tolerances and time step as in the ten-cycle run
* Trapezoidal integration runs the tank slow by (omega h)^2/12, 6 MHz more at 4 ps than at
* 3 ps, so the step must be the ten-cycle run's own.
.options reltol=2e-3 vntol=1e-5 abstol=1e-10
.options klu rshunt=1e9 method=trap

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* reference on the ten-cycle run's grid, through 50 Ohm
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* the IP without its PFD
xip vdd 0 vdd_vco ref_in clk_outp clk_outn clk_logic fb_div2 cmp_out vctrl
+ band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 icp_sel1 icp_sel0
+ hold cp_en det_en amp_code3 amp_code2 amp_code1 amp_code0 out_sel1 out_sel0 div_rst ldo_en
+ up upb dn dnb drift_part

* converter clock input
cload_p clk_outp 0 150f
cload_n clk_outn 0 150f

* Hold the pump's switches idle
* The PFD is left out and the pump's inputs held low, as the PFD holds them between pairs, so
* vctrl stays on the filter after release while every stage on the tank runs as in the IP.
vup drive_up 0 0
rup drive_up up 500
vupb drive_upb 0 {vdd}
rupb drive_upb upb 500
vdn drive_dn 0 0
rdn drive_dn dn 500
vdnb drive_dnb 0 {vdd}
rdnb drive_dnb dnb 500

* Bridge the logic's inputs at half the supply. Equal thresholds keep the bridge from
* passing an unknown state, which the logic would see as a second clock edge.
ain [clk_logic fb_div2 cmp_out] [clk_d fb_d cmp_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alow win_bad_d tie_low
.model tie_low d_pulldown(load=1f)

* reset and the preset writes of the ten-cycle run
astim [power_on_d rst_n_d addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d] stimulus
.model stimulus d_source input_file="@STIM@"

* control logic
actrl [clk_d rst_n_d fb_d cmp_d win_bad_d addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_logic cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_d ldo_en_logic rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@ROOT@/build/logic/coilclk_ctrl_bench.vvp"] delay=10p

* The co-simulated logic gives its reset values only after time zero, so a
* power-on pulse holds ldo_en and hold at those values through the operating point.
aldo_por [ldo_en_logic power_on_d] ldo_en_d power_on_or
ahold_por [hold_logic power_on_d] hold_d power_on_or
.model power_on_or d_or rise_delay=5p fall_delay=5p

* Drive the control pins through 500 Ohm, as the ten-cycle run does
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

* Start the filter and kick the tank as the ten-cycle run does
.ic v(vctrl)=@VCTRL0@ v(xip.xfilter.zero)=@VCTRL0@
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
set num_threads=1
set xtrtol=7
save v(xip.tankp) v(xip.tankn) v(vctrl) v(div_rst) v(xip.xfilter.zero)
tran @STEP@ @STOP@ 0 @STEP@
rusage time
let tank = v(xip.tankp) - v(xip.tankn)
let vctrl = v(vctrl)
let div_rst = v(div_rst)
let zero = v(xip.xfilter.zero)
set wr_singlescale
set wr_vecnames
set numdgt=10
wrdata drift_run.txt tank vctrl div_rst zero
.endc

.end
