amplitude detection path

* Tank stand-in
* A differential sinusoid at 6.4 GHz around ct, amplitude v(amp) in volts differential peak.
vct ct_src 0 {vdd_vco}
rct ct_src ct 10
vamp amp 0 pwl(0 0.8 1n 0.8)
btank_p outp_src 0 v = v(ct) + 0.5*v(amp)*sin(2*3.14159265*6.4e9*time)
btank_n outn_src 0 v = v(ct) - 0.5*v(amp)*sin(2*3.14159265*6.4e9*time)
rtank_p outp_src outp 20
rtank_n outn_src outn 20

* Supplies, measured apart
vvco vdd_vco 0 {vdd_vco}
vddr vdd_ref 0 {vdd}
vddc vdd_cmp 0 {vdd}
vddb vdd_bias 0 {vdd}

* Bias stand-ins (vref and a 10 uA PMOS source for iref)
vref vref_src 0 0.6
rref vref_src vref 10k
ibias bias_gate 0 10u
xbias_d bias_gate bias_gate vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=1
xbias_m iref_src bias_gate vdd_bias vdd_bias sg13_lv_pmos w=4u l=2u ng=1
viref iref_src iref 0

* Enables, code and clock from the logic
ven en_src 0 {vdd}
ren en_src en 1k
vencmp en_cmp_src 0 {vdd}
rencmp en_cmp_src en_cmp 1k
vcode3 code3_src 0 {vdd}
vcode2 code2_src 0 0
vcode1 code1_src 0 {vdd}
vcode0 code0_src 0 {vdd}
rcode3 code3_src code3 1k
rcode2 code2_src code2 1k
rcode1 code1_src code1 1k
rcode0 code0_src code0 1k
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50

* Blocks under test
xdet vdd_vco 0 outp outn ct en iref det rep val rep_l peak_detector
xref vdd_ref 0 en rep rep_l vref code3 code2 code1 code0 refp refn amp_reference
xcmp vdd_cmp 0 clk en_cmp det val refp refn out comparator
cload out 0 10f   $ estimated load, logic input and wiring

.options method=trap

.control
set num_threads=1
let vdd_level = @vddr[dc]
let step = 3p

* Programmed reference, (refp - rep) + (rep_l - refn), for codes 0, 7 and 15
alter vcode3 dc=0
alter vcode2 dc=0
alter vcode1 dc=0
alter vcode0 dc=0
op
let reference_mv = 1000*(v(refp)-v(rep)+v(rep_l)-v(refn))
echo "ref_code0_mv = $&reference_mv"
alter vcode2 dc=$&vdd_level
alter vcode1 dc=$&vdd_level
alter vcode0 dc=$&vdd_level
op
let reference_mv = 1000*(v(refp)-v(rep)+v(rep_l)-v(refn))
echo "ref_code7_mv = $&reference_mv"
alter vcode3 dc=$&vdd_level
op
let reference_mv = 1000*(v(refp)-v(rep)+v(rep_l)-v(refn))
echo "ref_code15_mv = $&reference_mv"
let peak_side_mv = 1000*(v(refp)-v(rep))
let valley_side_mv = 1000*(v(rep_l)-v(refn))
echo "ref_peak_side_code15_mv = $&peak_side_mv"
echo "ref_valley_side_code15_mv = $&valley_side_mv"

* Detector reading over amplitude, 15 ns a level
echo "progress: detector transfer"
alter @vamp[pwl] = [ 0 0.4 15n 0.4 15.1n 0.5 30n 0.5 30.1n 0.6 45n 0.6 45.1n 0.7 60n 0.7 60.1n 0.8 75n 0.8 75.1n 0.9 90n 0.9 90.1n 1.0 105n 1.0 105.1n 1.1 120n 1.1 ]
tran $&step 120n 0 $&step
let level = 0
foreach tag 040 050 060 070 080 090 100 110
  let t_end = 15e-9*(level+1)
  let t_start = t_end - 5e-9
  meas tran det_avg avg v(det) from=$&t_start to=$&t_end
  meas tran rep_avg avg v(rep) from=$&t_start to=$&t_end
  meas tran val_avg avg v(val) from=$&t_start to=$&t_end
  meas tran rep_l_avg avg v(rep_l) from=$&t_start to=$&t_end
  let reading_mv = 1000*(det_avg - rep_avg + rep_l_avg - val_avg)
  let ratio = (det_avg - rep_avg + rep_l_avg - val_avg)/($tag/100)
  echo "reading_mv_a$tag = $&reading_mv"
  echo "reading_ratio_a$tag = $&ratio"
  let level = level + 1
end

* Supply currents with everything on, A = 0.8 V
meas tran i_vco avg i(vvco) from=70n to=75n
meas tran i_ref avg i(vddr) from=70n to=75n
meas tran i_cmp_vdd avg i(vddc) from=70n to=75n
meas tran i_cmp_en avg i(vencmp) from=70n to=75n
meas tran i_iref avg i(viref) from=70n to=75n
let detector_on_ua = -1e6*i_vco
let iref_on_ua = 1e6*i_iref
let reference_on_ua = -1e6*i_ref
let comparator_on_ua = -1e6*(i_cmp_vdd + i_cmp_en)
echo "detector_vdd_vco_on_ua = $&detector_on_ua"
echo "detector_iref_on_ua = $&iref_on_ua"
echo "reference_vdd_on_ua = $&reference_on_ua"
echo "comparator_on_ua = $&comparator_on_ua"

* Trip amplitude, falling ramp of 0.6% of the target a clock cycle
* The comparator fires on each falling clock edge (5 ns + k x 10 ns), so the trip is the
* amplitude at the edge that precedes the fall of out.
foreach code 0 11 15
  let bits = $code
  let b3 = floor(bits/8)
  let b2 = floor((bits - 8*b3)/4)
  let b1 = floor((bits - 8*b3 - 4*b2)/2)
  let b0 = bits - 8*b3 - 4*b2 - 2*b1
  let v3 = b3*vdd_level
  let v2 = b2*vdd_level
  let v1 = b1*vdd_level
  let v0 = b0*vdd_level
  alter vcode3 dc=$&v3
  alter vcode2 dc=$&v2
  alter vcode1 dc=$&v1
  alter vcode0 dc=$&v0
  let a_high = 1.06*(0.5 + bits*0.4/15)
  let a_low = 0.88*(0.5 + bits*0.4/15)
  echo "progress: trip search, code $code"
  alter @vamp[pwl] = [ 0 $&a_high 20n $&a_high 320n $&a_low ]
  tran $&step 320n 0 $&step
  let target = 0.5 + $code*0.4/15
  meas tran out_start find v(out) at=19n
  meas tran t_fall when v(out)=0.6 fall=1 from=20n
  let edge = floor((t_fall - 5.05e-9)/10e-9)
  let t_decision = 5.05e-9 + edge*10e-9
  let a_trip = target*(1.06 - 0.18*(t_decision - 20e-9)/300e-9)
  let trip_pct = 100*a_trip/target
  let started_high = out_start/vdd_level
  echo "out_high_before_ramp_code$code = $&started_high"
  echo "trip_pct_code$code = $&trip_pct"
end

* Detector settling after amplitude steps of 20%, comparator idle so that its kickback is left out
echo "progress: settling"
alter vencmp dc=0
alter @vamp[pwl] = [ 0 1.0 20n 1.0 20.02n 0.8 50n 0.8 50.02n 1.0 70n 1.0 ]
tran $&step 70n 0 $&step
let reading = v(det) - v(rep) + v(rep_l) - v(val)
meas tran final_low avg reading from=45n to=50n
meas tran final_high avg reading from=65n to=70n
let band_low = 0.01*final_low
let band_high = 0.01*final_high
let error_low = abs(reading - final_low)
let error_high = abs(reading - final_high)
meas tran t_low when error_low=$&band_low fall=last from=20n to=50n
meas tran t_high when error_high=$&band_high fall=last from=50n to=70n
let settle_fall_ns = 1e9*(t_low - 20e-9)
let settle_rise_ns = 1e9*(t_high - 50e-9)
echo "settle_falling_ns = $&settle_fall_ns"
echo "settle_rising_ns = $&settle_rise_ns"

* Supply currents with en low
alter ven dc=0
op
let detector_off_na = -1e9*i(vvco)
let iref_off_na = 1e9*i(viref)
let reference_off_na = -1e9*i(vddr)
let comparator_off_na = -1e9*(i(vddc) + i(vencmp))
let out_off_level = v(out)/vdd_level
echo "detector_vdd_vco_off_na = $&detector_off_na"
echo "detector_iref_off_na = $&iref_off_na"
echo "reference_vdd_off_na = $&reference_off_na"
echo "comparator_off_na = $&comparator_off_na"
echo "out_with_en_low = $&out_off_level"
rusage totalcputime
.endc

.end
