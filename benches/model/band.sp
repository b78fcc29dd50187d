* Oscillator tuning in one band at its calibrated tail code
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

* band and tail from the operating point on, through 500 Ohm as by the logic
.param band = @BAND@
.param code = @TAIL@
vband3 drive_band3 0 {vdd*floor(band/8)}
vband2 drive_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive_band0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive_band3 band3 500
rband2 drive_band2 band2 500
rband1 drive_band1 band1 500
rband0 drive_band0 band0 500
vtail5 drive_tail5 0 {vdd*floor(code/32)}
vtail4 drive_tail4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtail3 drive_tail3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtail2 drive_tail2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtail1 drive_tail1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtail0 drive_tail0 0 {vdd*(code - 2*floor(code/2))}
rtail5 drive_tail5 tail5 500
rtail4 drive_tail4 tail4 500
rtail3 drive_tail3 tail3 500
rtail2 drive_tail2 tail2 500
rtail1 drive_tail1 tail1 500
rtail0 drive_tail0 tail0 500

* control voltage held while the tank starts, then ramped across the window
vctl vctrl 0 pwl(@VCTRL@)

* kick the tank out of balance
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
save v(xip.tankp) v(xip.tankn) i(vctl)
tran @STEP@ @STOP@ 0 @STEP@
let tank = v(xip.tankp) - v(xip.tankn)
set wr_singlescale
wrdata band_tank.txt tank i(vctl)
.endc

.end
