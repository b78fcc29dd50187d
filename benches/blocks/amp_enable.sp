* Amplitude path after enable
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}
xbias vdd 0 ldo_en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
vldo ldo_en 0 {vdd}

* receivers of the other bias outputs (estimated, NMOS diodes)
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the divider bias
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the buffer bias

* oscillator in band 9 at full-scale tail
xvco vdd_vco 0 tankp tankn vctrl b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 iref_vco vco_core
xcoil tankp tankn vdd_vco 0 coil
vctl vctrl 0 0.6
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 {vdd}
.param code=63
vt5 t5 0 {vdd*floor(code/32)}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* detector enable on a clk_logic rising edge at 50 ns
vde de_src 0 pulse(0 {vdd} 50n 50p 50p 1u 2u)
rde de_src det_en 500
xdet vdd_vco 0 tankp tankn vdd_vco det_en iref_det det rep val rep_l peak_detector
xampref vdd 0 det_en rep rep_l vref a3 a2 a1 a0 refp refn amp_reference

* amplitude code pins, set per case in the control block
va3 a3_src 0 pwl(0 {vdd} 1n {vdd})
rva3 a3_src a3 500
va2 a2_src 0 0
rva2 a2_src a2 500
va1 a1_src 0 pwl(0 {vdd} 1n {vdd})
rva1 a1_src a1 500
va0 a0_src 0 pwl(0 {vdd} 1n {vdd})
rva0 a0_src a0 500

* comparator clock, 100 MHz through 50 Ohm, rising with det_en and falling 5 ns later
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50
xcmp vdd 0 clk det_en det val refp refn cmp_out comparator
* estimated divider load on the tank
cl1 tankp 0 25f
cl2 tankn 0 25f

* kick the tank out of balance
.ic v(tankp)={vdd_vco+0.05} v(tankn)={vdd_vco-0.05}
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10
.control
pre_set num_threads=1
save v(det) v(rep) v(val) v(rep_l) v(refp) v(refn) v(cmp_out) v(det_en) v(clk) v(a0)

* Case set: code 11 from the operating point on
* Case written: code 0 at the operating point, code 11 written 50 ns before det_en rises
foreach case 1 2
  let vdd_level = @vdd[dc]
  set name = set
  if $case = 2
    set name = written
    alter @va3[pwl] = [ 0 0 50p $&vdd_level ]
    alter @va1[pwl] = [ 0 0 50p $&vdd_level ]
    alter @va0[pwl] = [ 0 0 50p $&vdd_level ]
  end
  echo "progress: case $name"

  * Keep the step off the 4 ps grid
  * At ss_1v14_125C a 4 ps step stopped with a vanishing time step on the clock edge at 15 ns.
  tran 3.9p 132n 0 3.9p
  meas tran code_start find v(a0) at=0

  * Find the enable edge, the decision edge 35 ns later and the levels 60-80 ns after enable
  let half = vdd_level/2
  meas tran t_en when v(det_en)=$&half rise=1
  let t_look = t_en + 34e-9
  meas tran t_decision when v(clk)=$&half fall=1 from=$&t_look
  let t_read = t_decision + 4e-9
  let t_start = t_en + 60e-9
  let t_stop = t_en + 80e-9
  let rr = v(refp)-v(refn)
  let dr = v(det)-v(rep)+v(rep_l)-v(val)
  meas tran rr_final avg rr from=$&t_start to=$&t_stop
  meas tran dr_final avg dr from=$&t_start to=$&t_stop
  let programmed = v(refp)-v(rep)+v(rep_l)-v(refn)
  meas tran programmed_final avg programmed from=$&t_start to=$&t_stop

  * Settling of refp - refn to 1% after enable, comparator kicks included
  let band = 0.01*rr_final
  let rr_error = abs(rr - rr_final)
  meas tran t_settle when rr_error=$&band fall=last from=$&t_en to=$&t_stop
  let settle_ns = 1e9*(t_settle - t_en)

  * Settling seen by the comparator, sampled 0.2 ns before each decision edge
  let settle_decision_ns = 5
  let k = 0
  while k < 8
    let t_sample = t_en + (4.8 + 10*k)*1e-9
    meas tran rr_sample find rr at=$&t_sample
    if abs(rr_sample - rr_final) gt band
      let settle_decision_ns = 15 + 10*k
    end
    let k = k + 1
  end

  * Errors at the decision 35 ns after enable
  let t_before = t_decision - 0.2e-9
  meas tran rr_35 find rr at=$&t_before
  meas tran dr_35 find dr at=$&t_before
  meas tran cmp_35 find v(cmp_out) at=$&t_read
  let ref_error_pct = 100*abs(rr_35 - rr_final)/rr_final
  meas tran programmed_35 find programmed at=$&t_before
  let programmed_error_pct = 100*abs(programmed_35 - programmed_final)/programmed_final
  echo "enable_{$name}_programmed = $&programmed_final"
  echo "enable_{$name}_programmed_error_pct_35ns = $&programmed_error_pct"
  let det_rep_error_pct = 100*abs(dr_35 - dr_final)/dr_final
  let cmp_high = cmp_35 gt half

  echo "enable_{$name}_code0_pin_at_start = $&code_start"
  echo "enable_{$name}_refp_minus_refn = $&rr_final"
  echo "enable_{$name}_det_minus_rep = $&dr_final"
  echo "enable_{$name}_settle_ns = $&settle_ns"
  echo "enable_{$name}_settle_decision_ns = $&settle_decision_ns"
  echo "enable_{$name}_ref_error_pct_35ns = $&ref_error_pct"
  echo "enable_{$name}_det_rep_error_pct_35ns = $&det_rep_error_pct"
  echo "enable_{$name}_cmp_high_35ns = $&cmp_high"
  destroy all
end

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc
.end
