* Settling run with the oscillator and dividers behavioural
.include @HEADER@
.include @NETLIST@
.include @PART@

* Newton tolerances as in the whole-loop run, which cut the iterations a time point by a
* quarter. Phase errors are read from edges to about 1 ps.
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10

* supplies
vdd vdd 0 {vdd}

* reference, 200 MHz through 50 Ohm with 100 ps edges and the phase step after release
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* reference buffer, PFD, pump, filter, bias, release flop and logic clock divider as in the IP
xip vdd 0 ref_in clk_logic win_bad hold cp_en icp_sel1 icp_sel0 div_rst ldo_en vctrl chain_rst fb
+ settle_part

* Oscillator and divider chain, behavioural
* The state turns at the oscillator frequency over 32 on the fitted curve of the preset band,
* and is held at its start phase while chain_rst is high. fb is an analog edge, so the PFD
* reads its crossing from the waveform instead of one time step late through a bridge.
nvco vctrl chain_rst vco_i vco_q vco_age fb vco_model
.model vco_model loop_vco c0=@C0@ c1=@C1@ c2=@C2@ c3=@C3@ vmin=@VMIN@ vmax=@VMAX@
+ divide=32 phase0=@PHASE0@ vdd={vdd}
+ delay=@DELAY@ arm=@ARM@ rise=@FB_RISE@ rout=@ROUT@
.ic v(vco_i)=@I0@ v(vco_q)=@Q0@ v(vco_age)=0
cvaractor vctrl 0 @CVARACTOR@ $ varactor load measured on vctrl while oscillating

* Divide fb by two for the logic, which only counts it
afbin [fb] [fb_d] fb_bridge
.model fb_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
afbdiv fb_d fb_div2_d fb_divider
.model fb_divider d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=@FB_DIV_DELAY@ fall_delay=@FB_DIV_DELAY@

* Bridge the logic's inputs at half the supply. Equal thresholds keep the bridge from
* passing an unknown state, which the logic would see as a second clock edge.
ain [clk_logic win_bad] [clk_d win_bad_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alow cmp_d tie_low
.model tie_low d_pulldown(load=1f)

* reset and register writes
astim [power_on_d rst_n_d addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d] stimulus
.model stimulus d_source input_file="@STIM@"

* control logic
actrl [clk_d rst_n_d fb_div2_d cmp_d win_bad_d addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_logic cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_logic ldo_en_logic rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@ROOT@/build/logic/coilclk_ctrl_bench.vvp"] delay=10p

* The co-simulated logic gives its reset values only after time zero, so a 1 ns power-on
* pulse holds ldo_en, hold and div_rst at those values through the operating point.
aldo_por [ldo_en_logic power_on_d] ldo_en_d power_on_or
ahold_por [hold_logic power_on_d] hold_d power_on_or
adivrst_por [div_rst_logic power_on_d] div_rst_d power_on_or
.model power_on_or d_or rise_delay=5p fall_delay=5p

* Drive the IP's control pins through 500 Ohm, which stands for the output resistance of
* the logic's cells.
aout [icp1_d icp0_d hold_d cp_en_d div_rst_d ldo_en_d locked_d]
+    [dicp1 dicp0 dhold dcp_en ddiv_rst dldo_en locked] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
ricp1 dicp1 icp_sel1 500
ricp0 dicp0 icp_sel0 500
rhold dhold hold 500
rcp_en dcp_en cp_en 500
rdiv_rst ddiv_rst div_rst 500
rldo_en dldo_en ldo_en 500

.control
pre_osdi @ROOT@/build/model/loop_vco.osdi
set xtrtol=7
save v(xip.ref) v(fb) v(chain_rst) v(vctrl) v(locked) v(hold)
tran 10p @STOP@ 0 @MAXSTEP@
wrdata settle_edges.txt v(xip.ref) v(fb) v(chain_rst)

* Integrate vctrl over every time step, so its reference-cycle average holds the pump pulses
let vctrl_integral = integ(v(vctrl))
wrdata settle_vctrl.txt v(vctrl) v(locked) vctrl_integral
.endc

.end
