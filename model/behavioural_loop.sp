coilclk behavioural loop

.options method=trap
.param vdd=1.2 fref=200e6 ref_delay=0.35n release=20n
.param icp=400u r_filter=12k c1_filter=11p c2_filter=0.28p vpreset=0.6

* Reference
Vref ref_source 0 PULSE(0 {vdd} {ref_delay} 50p 50p {0.5/fref-50p} {1/fref})
Aref [ref_source] [ref_digital] threshold

* Oscillator
* The state nodes start on the unit circle because the origin is also an operating point.
* The step parameter must match the maximum step of the transient below.
Nvco vctrl osc_i osc_q osc_out vco_model
.model vco_model quadrature_vco f0=6.4e9 v0=0.6 kvco=250e6 vdd=1.2 step=1.5p
.ic v(osc_i)=1 v(osc_q)=0
Aosc [osc_out] [osc_digital] threshold
.model threshold adc_bridge(in_low=0.599 in_high=0.601 rise_delay=1p fall_delay=1p)

* Feedback divider
* The divider delay of 400 ps and the flip-flop delay of 100 ps make up the 0.5 ns loop delay.
Adivider osc_digital fb_digital divide_by_32
.model divide_by_32 d_fdiv(div_factor=32 high_cycles=16 i_count=0 rise_delay=400p fall_delay=400p)

* Phase-frequency detector
* The AND delay, flip-flop reset delay and fall delay add up to a 150 ps reset pulse.
Ahigh high tie_high
.model tie_high d_pullup(load=1f)
Aup high ref_digital NULL pfd_reset up NULL pfd_flop
Adown high fb_digital NULL pfd_reset down NULL pfd_flop
Areset [up down] pfd_reset reset_gate
.model pfd_flop d_dff(clk_delay=99p set_delay=5p reset_delay=5p rise_delay=1p fall_delay=1p)
.model reset_gate d_and(rise_delay=144p fall_delay=144p)

* Analog views of the digital nodes
Apump [up down] [up_analog down_analog] to_analog
Aedges [ref_digital fb_digital] [ref fb] to_analog
.model to_analog dac_bridge(out_low=0 out_high=1.2 out_undef=0.6 t_rise=20p t_fall=20p input_load=1f)

* Preset hold
* The switch is a 100 Ohm conductance scaled by hold, and the pump is gated off while hold is high.
Vhold hold 0 PULSE({vdd} 0 {release} 100p 100p 1 2)
Bhold vctrl 0 I = (v(vctrl) - {vpreset}) * v(hold) / ({vdd} * 100)

* Charge pump
Bpump 0 vctrl I = {icp} * (v(up_analog) - v(down_analog)) / {vdd} * (1 - v(hold) / {vdd})

* Loop filter
Rfilter vctrl filter_mid {r_filter}
C1 filter_mid 0 {c1_filter}
C2 vctrl 0 {c2_filter}

.control
pre_set num_threads=1
pre_osdi build/model/quadrature_vco.osdi

* Run at 100 steps per oscillator cycle
tran 5p 1.5u 0 1.5p

* Report the lock state
meas tran vctrl_final avg v(vctrl) from=1.4u to=1.5u
meas tran vctrl_peak max v(vctrl) from=20n to=1.5u
meas tran vctrl_low min v(vctrl) from=20n to=1.5u
meas tran osc_amplitude max v(osc_i) from=1.4u to=1.5u
echo "vctrl_final_v = $&vctrl_final"
echo "vctrl_peak_v = $&vctrl_peak"
echo "vctrl_low_v = $&vctrl_low"
echo "osc_amplitude = $&osc_amplitude"
rusage trantime

* Write the edges on a 5 ps grid for scripts/lock_time.tcl
linearize v(ref) v(fb) v(hold)
wrdata build/model/loop_edges.txt v(ref) v(fb) v(hold)
.endc

.end
