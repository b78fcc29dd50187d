comparator input offset at the detector levels

* Inputs at the levels of det, rep and the ladder near a trip
* refp climbs past inp by 0.5 mV a clock cycle, so out falls at the first edge where
* refp - inp exceeds the offset.
vinp inp 0 0.60
vinn inn 0 0.33
vrefn refn 0 0.33
vrefp refp 0 pwl(0 0.56 20n 0.56 1620n 0.64)

* Supply, enable and clock
vddc vdd_cmp 0 {vdd}
ven en 0 {vdd}
vclk clk_src 0 pulse(0 {vdd} 0 50p 50p 4.95n 10n)
rclk clk_src clk 50

xcmp vdd_cmp 0 clk en inp inn refp refn out comparator
cload out 0 10f   $ estimated load, logic input and wiring

.options method=trap

.control
set num_threads=1
echo "progress: offset ramp"
tran 10p 1620n 0 100p
meas tran out_start find v(out) at=19n
meas tran t_fall when v(out)=0.6 fall=1 from=20n
let edge = floor((t_fall - 5.05e-9)/10e-9)
let t_decision = 5.05e-9 + edge*10e-9
let offset_mv = 1000*(0.56 + 0.08*(t_decision - 20e-9)/1600e-9 - 0.60)
let started_high = out_start/@vddc[dc]
echo "out_high_before_ramp = $&started_high"
echo "offset_mv = $&offset_mv"
.endc

.end
