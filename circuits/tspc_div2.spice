* TSPC divide-by-2

.subckt tspc_div2 vdd vss clk q qb

* drive the complement
xp_qb    qb    q    vdd   vdd sg13_lv_pmos w=3u l=0.13u ng=2   ; drives 10 fF of output buffer input and the stage-1 pass device
xn_qb    qb    q    vss   vss sg13_lv_nmos w=1.5u l=0.13u ng=1 ; half the PMOS width for equal edges

* pass qb while clk is low
xp_pass  x     clk  qb    vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; takes the place of the clocked PMOS pair of the 9-device flip-flop, so qb comes free
xn_x     x     q    vss   vss sg13_lv_nmos w=1u l=0.13u ng=1   ; lets x fall while clk is high, never rise

* precharge y while clk is low
xp_y     y     clk  vdd   vdd sg13_lv_pmos w=2u l=0.13u ng=1   ; precharges y within half a 3.7 GHz cycle
xn_y_x   y     x    y_n   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; 4 um for an 80 ps rising clock-to-q; data device on top, so a low x keeps y clear of charge sharing
xn_y_clk y_n   clk  vss   vss sg13_lv_nmos w=4u l=0.13u ng=1   ; same width as the data device

* latch q on the rising edge
xp_q     q     y    vdd   vdd sg13_lv_pmos w=6u l=0.13u ng=2   ; drives about 25 fF (next clock input, buffer input, complement) and sets the 45% duty
xn_q_clk q     clk  q_n   vss sg13_lv_nmos w=3u l=0.13u ng=2   ; 3 um pair lets q fall fully within a 3.7 GHz high phase at ss
xn_q_y   q_n   y    vss   vss sg13_lv_nmos w=3u l=0.13u ng=2   ; same width as the clock device

* wiring
c_wire_q  q  vss 2f  ; wiring estimate
c_wire_qb qb vss 2f  ; wiring estimate

.ends tspc_div2
