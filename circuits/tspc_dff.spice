* TSPC flip-flop with reset

.subckt tspc_dff vdd vss clk rst d q qb

* Invert d while clk is low. The flop inverts, so q takes the complement of d at the rising
* clock edge. The reset device sits in series with the pull-up, so x can be held low.
xp_x_d   x_p1  d    vdd   vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; three in series, as strong as the tspc_div2 pass pair
xp_x_rst x_p2  rst  x_p1  vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; cuts the pull-up in reset
xp_x_clk x     clk  x_p2  vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; clock device next to x
xn_x_d   x     d    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; lets x fall while clk is high, never rise
xn_x_rst x     rst  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds x low in reset, so y is never discharged

* precharge y while clk is low
xp_y     y     clk  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; as in tspc_div2
xn_y_x   y     x    y_n   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; data device on top, so a low x keeps y clear of charge sharing
xn_y_clk y_n   clk  vss   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; same width as the data device

* latch q on the rising edge
xp_q     q     y    vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; drives the complement and the next flop's input, about 20 fF
xn_q_clk q     clk  q_n   vss sg13_lv_nmos w=3u l=0.13u ng=2   ; as in tspc_div2
xn_q_y   q_n   y    vss   vss sg13_lv_nmos w=3u l=0.13u ng=2   ; same width as the clock device
xn_q_rst q     rst  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps q low in reset while clk is low and q floats

* drive the complement
xp_qb    qb    q    vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; drives fb, about 25 fF (PFD, fb_div2 clock and wiring)
xn_qb    qb    q    vss   vss sg13_lv_nmos w=3u l=0.13u ng=2   ; half the PMOS width

* wiring
c_wire_q  q  vss 2f  ; wiring estimate
c_wire_qb qb vss 2f  ; wiring estimate

.ends tspc_dff
