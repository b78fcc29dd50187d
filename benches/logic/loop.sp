* Behavioural loop around the co-simulated logic

.options method=trap itl4=50
.param vdd=@VDD@

* Reference, its offset from nominal in GHz on vfrequency
vfrequency reference_control 0 dc @REFERENCE_OFFSET@
aref reference_control ref_d reference
.model reference d_osc cntl_array=[-0.1 0.1] freq_array=[@REFERENCE_LOW@ @REFERENCE_HIGH@] duty_cycle=0.5 init_phase=0 rise_delay=1p fall_delay=1p

* clk_logic, the reference divided by 2
aclock ref_d clk_d logic_clock
.model logic_clock d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=@LOGIC_CLOCK_DELAY@ fall_delay=@LOGIC_CLOCK_DELAY@

* Power-on and reset
astart [power_on_d rst_n_d] start
.model start d_source input_file="@START@"

* Register port, set from the control script
* Each change of request gives one write pulse from a falling edge of clk_logic to the next, so
* exactly one rising edge captures it. Address and data are set before the request changes.
vrequest request 0 dc 0
vaddr3 addr3 0 dc 0
vaddr2 addr2 0 dc 0
vaddr1 addr1 0 dc 0
vaddr0 addr0 0 dc 0
vdata7 data7 0 dc 0
vdata6 data6 0 dc 0
vdata5 data5 0 dc 0
vdata4 data4 0 dc 0
vdata3 data3 0 dc 0
vdata2 data2 0 dc 0
vdata1 data1 0 dc 0
vdata0 data0 0 dc 0
aport [request addr3 addr2 addr1 addr0 data7 data6 data5 data4 data3 data2 data1 data0]
+     [request_d addr3_d addr2_d addr1_d addr0_d data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d] level_bridge
.model level_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
arequest1 request_d clk_n_d NULL NULL request1_d NULL port_flop
arequest2 request1_d clk_n_d NULL NULL request2_d NULL port_flop
.model port_flop d_dff clk_delay=10p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
awrite [request1_d request2_d] write_d port_xor
.model port_xor d_xor rise_delay=1p fall_delay=1p

* control logic, its outputs 100 ps after clk_logic
actrl [clk_d rst_n_d fb_div2_d cmp_d win_bad_d addr3_d addr2_d addr1_d addr0_d
+      data7_d data6_d data5_d data4_d data3_d data2_d data1_d data0_d write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_logic cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_logic ldo_en_d rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@VVP@"] delay=100p

* Keep hold and div_rst at their reset values through the operating point
* The co-simulated logic gives its reset values only after time zero.
ahold_por [hold_logic power_on_d] hold_d power_on_or
adivrst_por [div_rst_logic power_on_d] div_rst_d power_on_or
.model power_on_or d_or rise_delay=1p fall_delay=1p

* Release the chain on the reference edge after div_rst falls
arelease div_rst_d ref_d NULL NULL chain_rst_d NULL release_flop
.model release_flop d_dff clk_delay=@RETIME_DELAY@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=1

* Analog views of the codes, controls and status
aview [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      amp3_d amp2_d amp1_d amp0_d hold_d chain_rst_d det_en_d locked_d]
+     [band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+      amp3 amp2 amp1 amp0 hold chain_rst det_en locked] to_analog
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

* Oscillator and divider chain
* With hold low the model arms each fb edge within a horizon before it and gives the time left,
* which a oneshot counts out on its own breakpoints. The bridge reads the end of the oneshot's fall,
* which lies on a breakpoint, and its delay makes up the chain's steady delay with the ramps. With
* hold high fb follows the coarse window instead.
nvco vctrl chain_rst hold band3 band2 band1 band0 amplitude vco_i vco_q vco_elapsed fb_arm fb_left fb_coarse frequency vco_model
.model vco_model logic_vco p0=@P0@ c0=@C0@ c1=@C1@ c2=@C2@ c3=@C3@ q1=@Q1@ q2=@Q2@ q3=@Q3@ h=@H@
+ vmin=@VMIN@ vmax=@VMAX@ divide=32 nominal=@NOMINAL@ phase0=@PHASE0@ arm_time=@ARM@ horizon=@HORIZON@ vdd={vdd}
+ step=@MAXSTEP@
.ic v(vco_i)=1 v(vco_q)=0 v(vco_elapsed)=0
aedge fb_arm fb_left NULL fb_pulse edge_timer
.model edge_timer oneshot cntl_array=[-1 0 10] pw_array=[0 0 10e-9] clk_trig={vdd/2} pos_edge_trig=true retrig=false
+ out_low=0 out_high={vdd} rise_time=@EDGE_RISE@ fall_time=@EDGE_FALL@ rise_delay=0 fall_delay=0
afb [fb_pulse] [fb_pulse_d] fb_bridge
.model fb_bridge adc_bridge in_low={0.01*vdd} in_high={0.01*vdd} rise_delay=@FB_BRIDGE_DELAY@ fall_delay=@FB_BRIDGE_DELAY@
acoarse [fb_coarse] [fb_coarse_d] coarse_bridge
.model coarse_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=@FB_BRIDGE_DELAY@ fall_delay=@FB_BRIDGE_DELAY@
afb_gate [fb_pulse_d fb_coarse_d] fb_d fb_nor
.model fb_nor d_nor rise_delay=1p fall_delay=1p
afbdiv fb_d fb_div2_d fb_divider
.model fb_divider d_fdiv div_factor=2 high_cycles=1 i_count=0 rise_delay=@FB_DIV2_DELAY@ fall_delay=@FB_DIV2_DELAY@

* Tank amplitude from the fitted table, with the lag of the tank and detector
* The lag of 2 ns leaves a coarse fall of eight codes about 2% high at the next decision, as the
* transistor detector reads it.
bband band_code 0 v = (8*v(band3) + 4*v(band2) + 2*v(band1) + v(band0)) / {vdd}
btail tail_code 0 v = (32*v(tail5) + 16*v(tail4) + 8*v(tail3) + 4*v(tail2) + 2*v(tail1) + v(tail0)) / {vdd}
atank %v(tail_code) %v(band_code) %v(amplitude_settled) tank_table
.model tank_table table2d order=2 gain=@AMPLITUDE_SCALE@ file="@AMPLITUDE_TABLE@"
rtank amplitude_settled amplitude 1k
ctank amplitude 0 2p

* Comparator, decided on the falling edge of clk_logic and held low while det_en is low
btarget amplitude_error 0 v = v(amplitude) - 0.5 - 0.4/15 * (8*v(amp3) + 4*v(amp2) + 2*v(amp1) + v(amp0)) / {vdd}
aabove [amplitude_error] [above_d] sign_bridge
.model sign_bridge adc_bridge in_low=0 in_high=0 rise_delay=1p fall_delay=1p
aclock_n clk_d clk_n_d inverter
.model inverter d_inverter rise_delay=1p fall_delay=1p
adet_off det_en_d det_off_d inverter
acmp above_d decide_d NULL det_off_d cmp_d NULL comparator_flop

* Put a time point on every edge of clk_logic
* d_cosim runs Icarus to the end of the analog step that holds a clock edge and can't take a step
* back, and a step that a later breakpoint shortened asked it to go back in time at the release.
* The bridge on the amplitude reads it only at time points, so each decision follows the falling
* edge by 5 ps, after the bridge.
aclock_view [clk_d] [clock_view] to_analog
adecide clk_n_d decide_d decision_delay
.model decision_delay d_buffer rise_delay=5p fall_delay=5p
.model comparator_flop d_dff clk_delay=45p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0

* Phase-frequency detector, held by chain_rst
ahigh high tie_high
.model tie_high d_pullup load=1f
aup high ref_d NULL pfd_clear up_d NULL pfd_flop
adn high fb_d NULL pfd_clear dn_d NULL pfd_flop
.model pfd_flop d_dff clk_delay=@CLK_TO_OUT@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
aboth [up_d dn_d] both_d and_gate
.model and_gate d_and rise_delay=@RESET_DELAY@ fall_delay=1p inertial_delay=true
aclear [both_d chain_rst_d] pfd_clear or_gate
.model or_gate d_or rise_delay=1p fall_delay=1p

* Lock window
* One flop samples up a fixed delay after ref, the other dn the same way after fb, so each
* reads the last phase error against its side of the window.
alate_clock ref_d late_clock_d late_delay
.model late_delay d_buffer rise_delay=@LATE_DELAY@ fall_delay=@LATE_DELAY@
aearly_clock fb_d early_clock_d early_delay
.model early_delay d_buffer rise_delay=@EARLY_DELAY@ fall_delay=@EARLY_DELAY@
alate up_d late_clock_d NULL chain_rst_d late_d NULL window_flop
aearly dn_d early_clock_d NULL chain_rst_d early_d NULL window_flop
.model window_flop d_dff clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
awindow [late_d early_d] win_bad_d or_gate

* Charge pump with the fitted currents, switched while cp_en is high
aup_gate [up_d cp_en_d] up_on_d and_switch
adn_gate [dn_d cp_en_d] dn_on_d and_switch
.model and_switch d_and rise_delay=1p fall_delay=1p
apump [up_on_d dn_on_d] [up_on dn_on] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
aup_current %v(vctrl) %v(up_on) %id(0 vctrl) up_table
.model up_table table2d order=2 file="@PUMP_UP@"
adn_current %v(vctrl) %v(dn_on) %id(vctrl 0) down_table
.model down_table table2d order=2 file="@PUMP_DOWN@"

* Hold switch to vpreset
bhold vctrl 0 i = (v(vctrl) - @VPRESET@) * v(hold) / ({vdd} * @HOLD_OHMS@)

* Loop filter at the corner, and the varactor
rfilter vctrl filter_zero @R_FILTER@
cfilter1 filter_zero 0 @C1_FILTER@
cfilter2 vctrl 0 @C2_FILTER@
cvaractor vctrl 0 @CVARACTOR@
.ic v(vctrl)=@VPRESET@ v(filter_zero)=@VPRESET@

.control
pre_osdi @ROOT@/build/model/logic_vco.osdi

* Turn off the truncation-error limit on the time step
* The co-simulated logic can't take back a time step, and a rejected step that held a logic input
* ran Icarus ahead of ngspice ("time reversal"). The maximum step and the breakpoints of every
* edge keep the steps short enough here, so no step is rejected for its truncation error.
set xtrtol=1000
save v(vctrl) v(filter_zero) v(fb_arm) v(fb_pulse) v(frequency) v(amplitude) v(locked) v(hold) v(det_en)
@CONTROL@
.endc

.end
