* Reference input buffer

.subckt ref_buffer vdd vss ref_in ref

* square the input
xp_in  ref_b ref_in vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1   ; small, so the 50 Ohm source sees little load; 2:1 to centre the threshold
xn_in  ref_b ref_in vss vss sg13_lv_nmos w=0.75u l=0.13u ng=1  ; half the PMOS width, threshold near vdd/2

* drive the loads
xp_out ref   ref_b  vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2     ; drives the PFD, its delay line and the clk_logic divider (about 20 fF) with 40 ps edges
xn_out ref   ref_b  vss vss sg13_lv_nmos w=2u l=0.13u ng=1     ; half the PMOS width for equal edges

* wiring
c_wire ref vss 5f                                               ; wiring estimate

.ends ref_buffer
