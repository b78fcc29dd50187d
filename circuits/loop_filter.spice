* Loop filter

.subckt loop_filter vctrl vss

* Zero branch
xr1 vctrl zero vss rppd w=1u l=31.2u b=0       ; 8.1 kOhm at tt, same width as the V/R resistor in vref_bias so Icp R tracks
xc1 zero vss cap_cmim w=112.5u l=112.5u        ; 19 pF, zero at 1.0 MHz

* Ripple pole
xc2 vctrl vss cap_cmim w=13.7u l=13.7u         ; 0.28 pF drawn, about 0.48 pF with the varactors, pump and wiring on vctrl

.ends loop_filter
