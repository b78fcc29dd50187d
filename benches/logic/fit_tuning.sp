* Oscillator frequency and amplitude against band, tail code and control voltage
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* core, coil, bias, detector gates and divider input as in the IP
xip vdd 0 vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ det_en ldo_en tuning_part

* detector off and bias on, as after release
vdet drive_det 0 0
rdet drive_det det_en 500
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500

* band and tail bits, stepped through 500 Ohm as by the logic
@CODES@

* control voltage staircase
vctl vctrl 0 pwl(@VCTRL@)

* kick the tank out of balance
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
save v(xip.tankp) v(xip.tankn) i(vctl) v(xip.vref)
tran @STEP@ @STOP@ 0 @STEP@
let vref_op = v(xip.vref)[0]
echo "vref_v = $&vref_op"
let tank = v(xip.tankp) - v(xip.tankn)
set wr_singlescale
wrdata tuning_tank.txt tank i(vctl)
.endc

.end
