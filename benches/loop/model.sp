* Behavioural loop from the ten-cycle run's start

.options method=trap
.param vdd=@VDD@

* Reference at the PFD, on the ten-cycle run's grid
* Time zero is the start of the window in which the ten-cycle run reads the tank frequency before
* release, and the chain is released at @RELEASE@ s. The releasing edge itself is left out,
* because the PFD is held until it has passed.
aref [ref_d] reference
.model reference d_source input_file="@REFERENCE@"

* Oscillator and divider chain, free from time zero
* fb is held low until a quarter period before its first edge, as the held chain keeps it. The
* oscillator reads vctrl plus the measured drift (in MHz), turned into volts by the curve's slope.
vrst rst 0 0
vdrift drift 0 pwl(@DRIFT@)
bdrift vco_vctrl 0 v = v(vctrl) + 1e6 * v(drift) / (@C1@ + 2 * @C2@ * max(@VMIN@, min(@VMAX@, v(vctrl)))
+ + 3 * @C3@ * max(@VMIN@, min(@VMAX@, v(vctrl)))^2)
nvco vco_vctrl rst vco_i vco_q vco_age fb vco_model
.model vco_model loop_vco c0=@C0@ c1=@C1@ c2=@C2@ c3=@C3@ vmin=@VMIN@ vmax=@VMAX@
+ divide=32 phase0=@PHASE0@ vdd={vdd} delay=@DELAY@ arm=@ARM@ rise=@FB_RISE@ rout=@ROUT@
.ic v(vco_i)=@I0@ v(vco_q)=@Q0@ v(vco_age)=0
afb [fb] [fb_d] fb_bridge
.model fb_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* Phase-frequency detector with its fitted delays and reset pulse
ahigh high tie_high
.model tie_high d_pullup load=1f
aup high ref_d NULL pfd_clear up_d NULL up_flop
.model up_flop d_dff clk_delay=@REF_TO_UP@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
adn high fb_d NULL pfd_clear dn_d NULL dn_flop
.model dn_flop d_dff clk_delay=@FB_TO_DN@ set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0
aboth [up_d dn_d] pfd_clear and_gate
.model and_gate d_and rise_delay=@RESET_DELAY@ fall_delay=1p inertial_delay=true

* Charge pump with the currents and switch skew of the fitted pairs
aup_switch up_d up_switch_d up_switch
.model up_switch d_buffer rise_delay=@UP_ON@ fall_delay=1p
adn_switch dn_d dn_switch_d dn_switch
.model dn_switch d_buffer rise_delay=@DN_ON@ fall_delay=1p
apump [up_switch_d dn_switch_d] [up_on dn_on] to_level
.model to_level dac_bridge out_low=0 out_high=1 out_undef=0.5 t_rise=20p t_fall=20p
aup_current %v(vctrl) %v(up_on) %id(0 vctrl) up_table
.model up_table table2d order=2 file="@PUMP_UP@"
adn_current %v(vctrl) %v(dn_on) %id(vctrl 0) down_table
.model down_table table2d order=2 file="@PUMP_DOWN@"

* Loop filter with the pump, wiring and varactor on vctrl
nfilter vctrl zero 0 filter_model
.model filter_model loop_filter r=@R_FILTER@ c1=@C1_FILTER@ c2=@C2_FILTER@
.ic v(vctrl)=@VCTRL0@ v(zero)=@ZERO0@

* View of the reference, whose ramp starts at each edge
aview [ref_d] [ref_view] view_bridge
.model view_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=1p t_fall=1p

.control
pre_osdi @ROOT@/build/model/loop_vco.osdi
pre_osdi @ROOT@/build/model/loop_filter.osdi
set xtrtol=7
save v(ref_view) v(fb) v(vctrl) v(zero) v(vco_i) v(vco_q)
tran @MAXSTEP@ @STOP@ 0 @MAXSTEP@
rusage time
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata model_run.txt v(ref_view) v(fb) v(vctrl) v(zero) v(vco_i) v(vco_q)
.endc

.end
