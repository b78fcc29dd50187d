* coilclk loop, reference cycles from lock
.include @HEADER@
.include @NETLIST@
.include @TOP@

* Newton tolerances as in the lock run
* The operating point at ff_1v26_m40C failed every stepping method with rshunt at 1e12 and
* converges at once with 1e9, which leaks 1 nA at 1 V from each node, under 0.02 ps of phase
* error on vctrl.
.options reltol=2e-3 vntol=1e-5 abstol=1e-10
.options klu rshunt=1e9 method=trap

.param stop_time=@STOP@
.csparam vdd_level={vdd}
.csparam stop_time={stop_time}

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* reference, 200 MHz through 50 Ohm
vref ref_source 0 pwl(@REFERENCE@)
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
* passing an unknown state, which the logic would take as a second clock edge.
ain [clk_logic fb_div2 cmp_out win_bad] [clk_d fb_d cmp_d win_bad_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* reset and the preset writes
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

* Drive the control pins through 500 Ohm, the output resistance of the logic's cells.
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

* Start the filter at the preset band's 6.4 GHz control voltage and kick the tank. Until
* release the pump's hold switch pulls vctrl towards vref, and C1 follows through R1 in about
* 150 ns, so a control voltage far from vref is partly lost before the first pair.
.ic v(xip.vctrl)=@VCTRL0@ v(xip.xfilter.zero)=@VCTRL0@
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
set num_threads=1

* XSPICE devices force trtol to 1, which costs about 60% more CPU time
set xtrtol=7

save v(xip.tankp) v(xip.tankn) v(xip.ref) v(xip.fb) v(div_rst)
+ v(xip.vctrl) v(xip.xfilter.zero) v(vdd) i(vdd) i(vvco) i(v.xip.vpump_out)
tran @STEP@ $&stop_time 0 @STEP@
rusage time
rusage trantime
echo "preset_band = @BAND@"
echo "preset_tail = @TAIL@"
let stop_ns = stop_time*1e9
echo "cycles_stop_ns = $&stop_ns"

* Start the written window 2 ns before div_rst falls. The chain is released on the
* next ref edge, at least 4.5 ns later, so the window holds 2 ns of tank before it.
* The start is a whole picosecond, so six digits hold every grid time below 1 us.
let half = vdd_level/2
meas tran div_rst_fall when v(div_rst)=half fall=last
let window_start = floor((div_rst_fall - 2n)/1p)*1p
if window_start lt 0
  let window_start = 0
end
let fast_step = 1p
let slow_step = 10p
let fast_rows = floor((stop_time - window_start)/fast_step) + 1
let slow_rows = floor((stop_time - window_start)/slow_step) + 1

* quantities to resample
let tank = v(xip.tankp) - v(xip.tankn)
let ref = v(xip.ref)
let fb = v(xip.fb)
let div_rst = v(div_rst)
let vctrl = v(xip.vctrl)
let zero = v(xip.xfilter.zero)
let vdd = v(vdd)
let q_vdd = integ(i(vdd))
let q_vco = integ(i(vvco))
let q_pump = integ(i(v.xip.vpump_out))
set raw_plot = $curplot
set polydegree=1
set wr_singlescale
set wr_vecnames
set numdgt=5

* tank and clock edges on a 1 ps grid
setplot new
let time = vector({$raw_plot}.fast_rows)*{$raw_plot}.fast_step + {$raw_plot}.window_start
setscale time
let tank = interpolate({$raw_plot}.tank)
let ref = interpolate({$raw_plot}.ref)
let fb = interpolate({$raw_plot}.fb)
wrdata cycles_fast.txt tank ref fb

* Supply and pump charge are integrated before resampling, so the 10 ps grid does not alias
* the pump's pulse or the current spikes of the clock edges. The pump's charge is its own
* output current, read through the 0 V source that the bench puts in series with its vctrl
* pin. Seven digits resolve 0.01 fC on the few pC that flow before release.
set numdgt=7
setplot new
let time = vector({$raw_plot}.slow_rows)*{$raw_plot}.slow_step + {$raw_plot}.window_start
setscale time
let div_rst = interpolate({$raw_plot}.div_rst)
let vctrl = interpolate({$raw_plot}.vctrl)
let zero = interpolate({$raw_plot}.zero)
let vdd = interpolate({$raw_plot}.vdd)
let q_vdd = interpolate({$raw_plot}.q_vdd)
let q_vco = interpolate({$raw_plot}.q_vco)
let q_pump = interpolate({$raw_plot}.q_pump)
wrdata cycles_slow.txt div_rst vctrl zero vdd q_vdd q_vco q_pump
.endc

.end
