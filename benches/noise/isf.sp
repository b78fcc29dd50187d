* Oscillator impulse sensitivity from charge kicks
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* core, coil, bias, detector and divider input as in the IP
xip vdd 0 vdd_vco vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ det_en ldo_en tankp tankn core_part

* detector off and bias on, as after calibration
vdet drive_det 0 0
rdet drive_det det_en 500
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500

* band and tail codes through 500 Ohm, as from the logic
@CODES@

* control voltage of the lock point
vctl vctrl 0 @VCTRL@

* Kick charge into tankp and out of tankn. Each kick is a triangle of @KICK_WIDTH@ s.
ikick tankn tankp pwl(@KICKS@)

* Start the tank with a large kick of the same kind
istart tankn tankp pwl(@START@)

* Start the CML divider off its balanced state, which the symmetric deck held for 3.5 ns at
* ss_1v14_125C before the divider began to toggle and moved the tank frequency by 0.025%
.ic v(xip.div2p)={vdd} v(xip.div2n)={vdd-0.3}

.control
save v(tankp) v(tankn)
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
wrdata isf_tank.txt v(tankp) v(tankn)
echo "isf transient done"
.endc

.end
