* Oscillator core noise at the bias points of one cycle
.include @HEADER@
.include @NETLIST@
.include @PART@

* KLU breaks .noise, so the sparse solver runs it
.options sparse

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* core, bias, detector and divider input as in the IP, without the coil
xip vdd 0 vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ det_en ldo_en tankp tankn core_noise_part

* detector off and bias on, as after calibration
vdet drive_det 0 0
rdet drive_det det_en 500
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500

* band and tail codes through 500 Ohm, as from the logic
@CODES@

* control voltage of the lock point, also the noise input
vctl vctrl 0 @VCTRL@ ac 1

* Hold the tank nodes at a point of the cycle
vhp tankp 0 @FIRST_P@
vhn tankn 0 @FIRST_N@

* Sense the differential current into the tank through noiseless controlled sources
hsense sense middle vhp 0.5
hsense_n middle 0 vhn -0.5

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
@RUNS@
.endc

.end
