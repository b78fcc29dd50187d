coilclk_ctrl co-simulation example

.param trip_code=37
.options method=trap
.csparam vdd_level={vdd}

* Logic clock, 100 MHz from a 50 Ohm source with 50 ps edges
vclk clk_source 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_source clk 50
cclk clk 0 20f $ estimated clock input load
aclk [clk] [clk_d] input_bridge

* Feedback divided by 2, same rate, free running
vfb fb_source 0 pulse(0 {vdd} 3.3n 60p 60p 4.94n 10n)
rfb fb_source fb 50
cfb fb 0 10f $ estimated input load
afb [fb] [fb_d] input_bridge

* Equal thresholds keep the bridge from passing an unknown state, which the
* logic would see as a second clock edge.
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p

* Reset, lock window and register port
astim [rst_n_d win_bad_d addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d] stimulus
.model stimulus d_source input_file="$ROOT/benches/logic/cosim_example.stim"

* Comparator stand-in, high while the tail code is at or above trip_code and fired on the falling edge
bcode code 0 v = (32*v(tail5) + 16*v(tail4) + 8*v(tail3) + 4*v(tail2) + 2*v(tail1) + v(tail0)) / {vdd}
bread read 0 v = (128*v(rdata7) + 64*v(rdata6) + 32*v(rdata5) + 16*v(rdata4) + 8*v(rdata3) + 4*v(rdata2) + 2*v(rdata1) + v(rdata0)) / {vdd}
babove above 0 v = v(code) > {trip_code - 0.5} ? {vdd} : 0
aabove [above] [above_d] input_bridge
aclk_inv clk_d clk_n inverter
.model inverter d_inverter rise_delay=5p fall_delay=5p
acmp above_d clk_n null null cmp_d null comparator_latch
.model comparator_latch d_dff clk_delay=20p set_delay=5p reset_delay=5p rise_delay=5p fall_delay=5p

* Logic under test. d_cosim takes the module's inputs, then its outputs, each in
* declaration order with vectors MSB first.
actrl [clk_d rst_n_d fb_d cmp_d win_bad_d addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_d cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_d ldo_en_d rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/coilclk_ctrl_bench.vvp"] delay=10p

* Outputs back to analog
aout [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+     icp1_d icp0_d hold_d cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+     div_rst_d ldo_en_d rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+     locked_d cal_done_d cal_fail_d]
+    [band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+     icp1 icp0 hold cp_en det_en amp3 amp2 amp1 amp0 out1 out0
+     div_rst ldo_en rdata7 rdata6 rdata5 rdata4 rdata3 rdata2 rdata1 rdata0
+     locked cal_done cal_fail] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

.control
tran 1n 1800n 0 50p

* Edges of the sequence
let half = vdd_level/2
meas tran det_rise when v(det_en)=half rise=1
meas tran det_fall when v(det_en)=half fall=1
meas tran div_rst_rise when v(div_rst)=half rise=1 td=det_rise
meas tran div_rst_fall when v(div_rst)=half fall=1 td=det_fall
meas tran hold_fall when v(hold)=half fall=1
meas tran cp_en_rise when v(cp_en)=half rise=1
meas tran lock_rise when v(locked)=half rise=1
meas tran tail_final find v(code) at=1780n
meas tran tail_read find v(read) at=1780n
let calibration_ns = (det_fall - det_rise)*1e9
let div_rst_pulse_ns = (div_rst_fall - div_rst_rise)*1e9
let release_delay_ns = (hold_fall - div_rst_fall)*1e9
let lock_after_release_ns = (lock_rise - hold_fall)*1e9
let together_ps = abs(hold_fall - cp_en_rise)*1e12
let det_before_release = det_fall le div_rst_rise
let lock_after_release = lock_rise gt hold_fall
let first = floor(det_rise*1e9) + 5

* Sample the tail code mid-cycle on a 1 ns grid and list every change
linearize v(code)
let coarse = 0
let fine = 0
let back = 0
let previous = 63
let k = 0
echo "tail codes during calibration (time in ns, code):"
while k lt 40
  let index = tran1.first + 10*k
  let now = floor(code[index] + 0.5)
  if now ne previous
    let step = previous - now
    echo "  $&index $&now"
    if step eq 8
      let coarse = coarse + 1
    end
    if step eq 1
      let fine = fine + 1
    end
    if step lt 0
      let back = back + 1
    end
    let previous = now
  end
  let k = k + 1
end

* Checks against the expected sequence for trip_code 37
let failures = 0
if abs(tran1.tail_final - 37) gt 0.1
  let failures = failures + 1
  echo "FAIL final tail code"
end
if abs(tran1.tail_read - tran1.tail_final) gt 0.1
  let failures = failures + 1
  echo "FAIL tail in use read at address 8"
end
if coarse ne 4
  let failures = failures + 1
  echo "FAIL coarse steps"
end
if fine ne 2
  let failures = failures + 1
  echo "FAIL fine steps"
end
if back ne 2
  let failures = failures + 1
  echo "FAIL steps back up"
end
if tran1.det_before_release eq 0
  let failures = failures + 1
  echo "FAIL det_en falls after the divider reset"
end
if abs(tran1.div_rst_pulse_ns - 10) gt 0.1
  let failures = failures + 1
  echo "FAIL div_rst pulse width"
end
if tran1.together_ps gt 1
  let failures = failures + 1
  echo "FAIL hold and cp_en not together"
end
if abs(tran1.release_delay_ns - 10) gt 0.1
  let failures = failures + 1
  echo "FAIL release delay"
end
if tran1.lock_after_release eq 0
  let failures = failures + 1
  echo "FAIL lock before release"
end

* Figures
let tail_final = tran1.tail_final
let calibration_ns = tran1.calibration_ns
let div_rst_pulse_ns = tran1.div_rst_pulse_ns
let release_delay_ns = tran1.release_delay_ns
let lock_after_release_ns = tran1.lock_after_release_ns
echo "cosim_tail_final = $&tail_final"
echo "cosim_coarse_steps = $&coarse"
echo "cosim_fine_steps = $&fine"
echo "cosim_calibration_ns = $&calibration_ns"
echo "cosim_div_rst_pulse_ns = $&div_rst_pulse_ns"
echo "cosim_release_delay_ns = $&release_delay_ns"
echo "cosim_lock_after_release_ns = $&lock_after_release_ns"
echo "cosim_failures = $&failures"
.endc

.end
