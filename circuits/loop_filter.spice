* Loop filter

.subckt loop_filter vctrl vss

* Zero branch
xr1 vctrl zero vss rppd w=1u l=46.5u b=0       ; 12 kOhm at tt, same width as the V/R resistor in vref_bias so Icp R tracks
xc1 zero vss cap_cmim w=85.6u l=85.6u          ; 11 pF, zero at 1.2 MHz

* Ripple pole
xc2 vctrl vss cap_cmim w=8.5u l=8.5u           ; 0.11 pF drawn, 0.28 pF with the varactor, pump and wiring on vctrl

.ends loop_filter
