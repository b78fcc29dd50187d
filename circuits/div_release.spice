* Divider reset retiming flop

.subckt div_release vdd vss ref div_rst rst

* invert the input and the clock
xp_db  db  div_rst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      ; off the timing path, div_rst settles for 4.5 ns
xn_db  db  div_rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1    ; half the PMOS width
xp_ckb ckb ref vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1          ; drives the master and slave complement gates
xn_ckb ckb ref vss vss sg13_lv_nmos w=1u l=0.13u ng=1          ; half the PMOS width

* Sample the inverted div_rst while ref is low. div_rst changes 0.1-0.5 ns after a ref rising
* edge, well after the master has closed.
xn_m_in  m1 ckb db   vss sg13_lv_nmos w=0.5u l=0.13u ng=1      ; transmission gate, open while ref is low
xp_m_in  m1 ref db   vdd sg13_lv_pmos w=1u l=0.13u ng=1        ; transmission gate, open while ref is low
xp_m_inv m2 m1  vdd  vdd sg13_lv_pmos w=2u l=0.13u ng=1        ; master inverter, drives the slave
xn_m_inv m2 m1  vss  vss sg13_lv_nmos w=2u l=0.13u ng=1        ; wide, so s1 falls fast on release
xp_m_fb1 m_p m2 vdd  vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; weak keeper, clocked
xp_m_fb2 m1  ckb m_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; keeper on while ref is high
xn_m_fb2 m1  ref m_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; keeper on while ref is high
xn_m_fb1 m_n m2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; weak keeper, clocked

* Pass the master to the slave while ref is high. The NMOS gate sits on ref itself, without
* a buffer, so the release starts as soon as ref rises.
xn_s_in  s1 ref m2  vss sg13_lv_nmos w=2u l=0.13u ng=1         ; passes the falling release edge
xp_s_in  s1 ckb m2  vdd sg13_lv_pmos w=2u l=0.13u ng=1         ; passes the rising reset edge
xp_s_inv s2 s1  vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; keeper inverter, small load on s1
xn_s_inv s2 s1  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1       ; half the PMOS width
xp_s_fb1 s_p s2 vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1       ; weak keeper, clocked
xp_s_fb2 s1  ref s_p vdd sg13_lv_pmos w=0.5u l=0.13u ng=1      ; keeper on while ref is low
xn_s_fb2 s1  ckb s_n vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; keeper on while ref is low
xn_s_fb1 s_n s2  vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1      ; weak keeper, clocked

* Drive the reset net in two stages, skewed for the falling release edge.
xp_b1 rstb s1 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=2           ; raises rstb fast on release
xn_b1 rstb s1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1           ; reset assertion is not timed
xp_b2 rst rstb vdd vdd sg13_lv_pmos w=6u l=0.13u ng=3          ; takes the chain within about 0.1 ns
xn_b2 rst rstb vss vss sg13_lv_nmos w=12u l=0.13u ng=6         ; releases about 70 fF of reset gates and wiring in about 30 ps

* wiring
c_wire_rst rst vss 20f  ; wiring estimate, the reset net runs the length of the chain and to the PFD

.ends div_release
