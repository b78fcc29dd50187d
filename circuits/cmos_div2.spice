* CMOS divide-by-2 with reset

.subckt cmos_div2 vdd vss clk rst q qb

* Drive the complement. A stage that must start high is placed with q and qb swapped, so qb
* may drive the next divider or the PFD and is sized as strongly as q.
xp_qb    qb    q    vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; about 20 fF (PFD fb input, fb_div2 clock and wiring) when placed swapped
xn_qb    qb    q    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; half the PMOS width

* follow qb while clk is low
xp_x_rst x_n1  rst  vdd   vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; cuts the pull-up during reset, so clearing x draws no current
xp_x_q   x_n2  q    x_n1  vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; three in series, still well inside half a 0.9 GHz cycle at ss
xp_x_clk x     clk  x_n2  vdd sg13_lv_pmos w=1u l=0.13u ng=1   ; clock device next to the output
xn_x_q   x     q    vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; lets x fall while clk is high, never rise
xn_x_rst x     rst  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds x low in reset, so q can rise only after a whole clock low phase

* precharge y while clk is low
xp_y     y     clk  vdd   vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; precharges y well within half a 0.9 GHz cycle
xn_y_x   y     x    y_n   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; data device next to the output, so a low x keeps y clear of charge sharing
xn_y_clk y_n   clk  vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; same width as the data device

* Hold y high in reset. A stage clocked from a set stage sees its clock rise as the reset is
* taken and then stay high, so y could discharge and stay low, and q rose on release (ff).
xp_rstb  rstb  rst  vdd   vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ; reset is not timed, minimum inverter
xn_rstb  rstb  rst  vss   vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ; minimum inverter
xp_y_rst y     rstb vdd   vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 ; as strong as the precharge device, restores y once x is cleared

* latch q on the rising edge
xp_q     q     y    vdd   vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 ; drives the next divider clock, the PFD or the logic (about 10 fF)
xn_q_clk q     clk  q_n   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; clock device next to the output
xn_q_y   q_n   y    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; same width as the clock device
xn_q_rst q     rst  vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; clears q, and outdrives xp_q until y is next precharged

* wiring
c_wire_q  q  vss 2f  ; wiring estimate
c_wire_qb qb vss 2f  ; wiring estimate

.ends cmos_div2
