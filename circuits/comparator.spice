* Amplitude comparator
.subckt comparator vdd vss clk en inp inn refp refn out

* Invert the clock
* The inverter is supplied from en. With en low the latch stays in reset and nothing draws current,
* so en must come from a gate that can switch about 20 fF at the clock rate.
xckp clk_n clk en vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ 50 ps edge into the fire and reset gates
xckn clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ as xckp

* Input devices
* Each side pairs a detector input with a reference input at the same level (inp with refp, inn with
* refn), so both halves sit near balance at the trip point and their gm difference cancels.
* The sources stay on vss and the clock switches sit above the drains. A clocked tail would float up
* by 0.5 V during reset and kick every input through the gate capacitance, and refp has no low
* impedance to recover before the next decision.
xin_p side_p inp vss vss sg13_lv_nmos w=8u l=1u ng=4            $ 8 um2 per device for 2 mV offset on each half
xin_rn side_p refn vss vss sg13_lv_nmos w=8u l=1u ng=4          $ as xin_p
xin_rp side_n refp vss vss sg13_lv_nmos w=8u l=1u ng=4          $ as xin_p
xin_n side_n inn vss vss sg13_lv_nmos w=8u l=1u ng=4            $ as xin_p
xfire_p mid_p clk_n side_p vss sg13_lv_nmos w=4u l=0.13u ng=2   $ fires while clk is low
xfire_n mid_n clk_n side_n vss sg13_lv_nmos w=4u l=0.13u ng=2   $ as xfire_p

* Latch
xlat_np dec_p dec_n mid_p vss sg13_lv_nmos w=8u l=0.5u ng=4    $ 4 um2, because the input devices give little gain before the latch takes over
xlat_nn dec_n dec_p mid_n vss sg13_lv_nmos w=8u l=0.5u ng=4    $ as xlat_np
xlat_pp dec_p dec_n vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2       $ as xlat_np
xlat_pn dec_n dec_p vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2       $ as xlat_np
xpre_p dec_p clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ reset while clk is high
xpre_n dec_n clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ as xpre_p
xpre_mp mid_p clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ full reset of the middle nodes; without it the last decision leaves 8 mV of memory
xpre_mn mid_n clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ as xpre_mp

* Hold the decision
* dec_p falls when the amplitude is above target and sets out high. out is held both ways, while a
* high out_n is only refreshed by xreset at each decision or held by xclear.
xset out dec_p vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1         $ small, so the state of out barely loads dec_p
xreset out_n dec_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ as xset
xhold_pn out out_n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1     $ hold
xhold_nn out out_n vss vss sg13_lv_nmos w=0.15u l=1u ng=1      $ weak, so xset wins
xhold_np out_n out vss vss sg13_lv_nmos w=0.15u l=1u ng=1      $ weak, so xreset and xclear win
xclear out_n en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1          $ forces out low while en is low

* Wiring
cw_mid_p mid_p vss 2f     $ wiring
cw_mid_n mid_n vss 2f     $ wiring
cw_dec_p dec_p vss 2f     $ wiring
cw_dec_n dec_n vss 2f     $ wiring
cw_clk clk_n vss 2f       $ wiring
.ends
