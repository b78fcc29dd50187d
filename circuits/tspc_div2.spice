* TSPC divide-by-2 with reset

.subckt tspc_div2 vdd vss clk rst q qb

* drive the complement
xp_qb    qb    q    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=2   ; drives 10 fF of output buffer input and the stage-1 pass device
xn_qb    qb    q    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the PMOS width for equal edges

* Pass qb while clk is low. The reset device sits in series and cuts the path, so x can be
* held low while the clock keeps running.
xp_pass_rst x_p rst  qb    vdd sg13_lv_pmos w=4u l=0.13u ng=2  ; twice the single pass device, so the pair charges x as fast
xp_pass  x     clk  x_p   vdd sg13_lv_pmos w=4u l=0.13u ng=2   ; clock device next to x
xn_x     x     q    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; lets x fall while clk is high, never rise
xn_x_rst x     rst  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; holds x low in reset, so y is never discharged

* precharge y while clk is low
xp_y     y     clk  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; precharges y within half a 3.7 GHz cycle
xn_y_x   y     x    y_n   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; 4 um for an 80 ps rising clock-to-q; data device on top, so a low x keeps y clear of charge sharing
xn_y_clk y_n   clk  vss   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; same width as the data device

* Latch q on the rising edge. q carries about 45 fF (next stage and retime flop clocks, the
* output buffer and the complement). With a 3 um pull-down pair q fell only to 0.4 V in one
* 150 ps clock high phase at ss, so the stage divided by three.
xp_q     q     y    vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; rises within about 90 ps at ss
xn_q_clk q     clk  q_n   vss sg13_lv_nmos w=8u l=0.13u ng=4   ; the pair lets q fall fully within a 150 ps clock high phase at ss
xn_q_y   q_n   y    vss   vss sg13_lv_nmos w=8u l=0.13u ng=4   ; same width as the clock device
xn_q_rst q     rst  vss   vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; keeps q low in reset while clk is low and q floats

* wiring
c_wire_q  q  vss 2f  ; wiring estimate
c_wire_qb qb vss 2f  ; wiring estimate

.ends tspc_div2
