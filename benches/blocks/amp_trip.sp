amplitude detection trip point

.param amp_code=11
.param target={0.5 + amp_code*0.4/15}
.param search_centre=0.03
.param search_span=0.12
.param decisions=6
.csparam target={target}
.csparam search_centre={search_centre}
.csparam search_span={search_span}
.csparam decisions={decisions}
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10

* Supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* Bias, as in the IP
xbias vdd 0 vdd vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlvco iref_vco iref_vco 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ estimated oscillator bias input
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ output buffer bias input

* Drive the tank nodes in place of the core
* A 6.4 GHz sinusoid around vdd_vco through 10 Ohm a side, differential peak v(amp).
vamp amp 0 {target*(1 + search_centre)}
btank_p tankp_source 0 v = {vdd_vco} + 0.5*v(amp)*sin(2*3.14159265358979*6.4e9*time)
btank_n tankn_source 0 v = {vdd_vco} - 0.5*v(amp)*sin(2*3.14159265358979*6.4e9*time)
rtank_p tankp_source tankp 10
rtank_n tankn_source tankn 10

* Load the tank with the first divider, as in the amplitude bench
xdiv2 vdd 0 tankp tankn iref_cml div2p div2n cml_div2
cw_div2p div2p 0 8f $ wiring, as in the top level
cw_div2n div2n 0 8f $ wiring, as in the top level
cconv_p div2p 0 10f $ estimated converter input
cconv_n div2n 0 10f $ estimated converter input

* Detection path, enabled from the start
vdet_en det_en_source 0 {vdd}
rdet_en det_en_source det_en 500
xdet vdd_vco 0 tankp tankn vdd_vco det_en iref_det det rep val rep_l peak_detector
xampref vdd 0 det_en rep rep_l vref amp_code3 amp_code2 amp_code1 amp_code0 refp refn amp_reference
xcmp vdd 0 clk_logic det_en det val refp refn cmp_out comparator
cw_det det 0 3f $ wiring, as in the top level
cw_rep rep 0 3f $ wiring, as in the top level
cw_val val 0 3f $ wiring, as in the top level
cw_rep_l rep_l 0 3f $ wiring, as in the top level
cw_cmp cmp_out 0 10f $ wiring and the logic's input

* Code pins from the logic through 500 Ohm
.func bit(value, position) {floor(value/2**position) - 2*floor(value/2**(position+1))}
vamp3 amp3_source 0 {vdd*bit(amp_code,3)}
vamp2 amp2_source 0 {vdd*bit(amp_code,2)}
vamp1 amp1_source 0 {vdd*bit(amp_code,1)}
vamp0 amp0_source 0 {vdd*bit(amp_code,0)}
ramp3 amp3_source amp_code3 500
ramp2 amp2_source amp_code2 500
ramp1 amp1_source amp_code1 500
ramp0 amp0_source amp_code0 500

* Clock at 100 MHz through 50 Ohm, deciding on the falling edges at 5 ns + k 10 ns
vclk clk_source 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclk clk_source clk_logic 50
cw_clk clk_logic 0 15f $ wiring, as in the top level

.control
set num_threads=1

* Search the trip by halving, one decision a clock cycle
* The path settles for the first 10 ns, as the tank starts from rest and the reference
* takes about 10 ns to follow, so the decision at 5 ns is not used. Each level is set 2 ns
* after a decision edge and holds for 8 ns, about four detector time constants, before
* the next. The search covers search_span either side of search_centre, relative to the
* target, and the trip lies between the lowest level read high and the highest read low.
let half = @vdd[dc]/2
let low = target*(1 + search_centre - search_span)
let high = target*(1 + search_centre + search_span)
let level = (low + high)/2
let count = 0
let t_stop = 17n
stop when time > $&t_stop
let t_end = 7n + 10n*decisions
echo "progress: trip search"
save v(tankp) v(tankn) v(cmp_out) v(clk_logic) v(amp_code3) v(amp_code2) v(amp_code1) v(amp_code0)
tran 6p $&t_end 0 6p
while count < decisions
  let out_now = v(cmp_out)[length(time) - 1]
  if out_now > half
    let high = level
  else
    let low = level
  end
  let level = (low + high)/2
  let count = count + 1
  if count < decisions
    alter vamp dc=$&level
    let t_stop = t_stop + 10n
    delete all
    stop when time > $&t_stop
    resume
  end
end
let lowest_high_pct = 100*high/target
let highest_low_pct = 100*low/target
echo "progress: source amplitude between $&highest_low_pct and $&lowest_high_pct % of the target"

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="

* Write the tank, the decisions and the code pins at every step
set wr_singlescale
set wr_vecnames
let tank = v(tankp) - v(tankn)
wrdata amp_trip.txt tank v(cmp_out) v(clk_logic) v(amp_code3) v(amp_code2) v(amp_code1) v(amp_code0)
.endc
.end
