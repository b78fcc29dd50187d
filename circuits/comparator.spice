* Amplitude comparator
.subckt comparator vdd vss clk en inp inn refp refn out

* Bias the preamplifier
* 5 uA from vdd through rppd, so the load drop tracks the bias resistor. en opens the branch, and
* with it every tail.
xrbias vdd bias_top vss rppd w=0.5u l=295u b=0                   $ 150 kOhm, 5 uA at 0.75 V
xbias_en bias_top en nbias vss sg13_lv_nmos w=2u l=0.13u ng=1
xbias nbias nbias vss vss sg13_lv_nmos w=2u l=2u ng=1            $ diode, long for mirror matching
xtail_h tail_h nbias vss vss sg13_lv_nmos w=4u l=2u ng=2         $ 10 uA into the pair at the peak level
xtail_l tail_l nbias vss vss sg13_lv_nmos w=4u l=2u ng=2         $ as xtail_h, since the peak and valley readings must count alike

* Keep the tails defined while en is low
* With the tails off, tail_h and tail_l are held only by picoamps, and the transient then failed
* with a vanishing time step at a clock edge (amp_enable, ss_1v14_125C). A weak diode on each gives
* them a path to vss, at the cost of 0.26-0.35 uA through the pairs while en is low.
xkeep_h tail_h tail_h vss vss sg13_lv_nmos w=0.15u l=10u ng=1    $ W/L of 0.015, negligible beside the tail
xkeep_l tail_l tail_l vss vss sg13_lv_nmos w=0.15u l=10u ng=1    $ as xkeep_h

* Preamplifier
* The preamplifier runs while en is high, so its input devices keep one operating point through
* every decision and the latch reaches det and refp only through their overlap capacitance. The
* latch sat directly on the input devices before, in triode, and its swing kicked det and refp apart
* by 20-30 mV during every decision, which raised the offset seen in the detection path fivefold.
* One pair compares inp with refp, the other refn with inn, and both load amp_n and amp_p, so
* amp_p - amp_n follows (inp - inn) - (refp - refn). The tails are equal, because the tank's
* common mode cancels only if the peak and valley readings have the same weight.
xpre_h_p amp_n inp tail_h vss sg13_lv_nmos w=8u l=1u ng=4       $ 8 um2 for about 2 mV offset, weak inversion at 5 uA for gm
xpre_h_n amp_p refp tail_h vss sg13_lv_nmos w=8u l=1u ng=4      $ as xpre_h_p
xpre_l_p amp_n refn tail_l vss sg13_lv_nmos w=8u l=1u ng=4      $ as xpre_h_p
xpre_l_n amp_p inn tail_l vss sg13_lv_nmos w=8u l=1u ng=4       $ as xpre_h_p
xload_p vdd amp_p vss rppd w=0.5u l=88.6u b=0                   $ 45 kOhm, 0.45 V at 10 uA, a gain of 3.5-6 for each pair over the corners
xload_n vdd amp_n vss rppd w=0.5u l=88.6u b=0                   $ as xload_p

* Invert the clock
* The inverter is supplied from en, so with en low the latch stays in reset.
xckp clk_n clk en vdd sg13_lv_pmos w=2u l=0.13u ng=1            $ 50 ps edge into the fire and reset gates
xckn clk_n clk vss vss sg13_lv_nmos w=1u l=0.13u ng=1           $ as xckp

* Latch input devices
* The sources stay on vss with the clock switches above the drains, so no clocked node moves the
* preamplifier outputs in common.
xin_p side_p amp_p vss vss sg13_lv_nmos w=2u l=0.5u ng=1        $ 1 um2, its offset is divided by the preamplifier gain
xin_n side_n amp_n vss vss sg13_lv_nmos w=2u l=0.5u ng=1        $ as xin_p
xfire_p mid_p clk_n side_p vss sg13_lv_nmos w=2u l=0.13u ng=1   $ fires while clk is low
xfire_n mid_n clk_n side_n vss sg13_lv_nmos w=2u l=0.13u ng=1   $ as xfire_p

* Latch
xlat_np dec_p dec_n mid_p vss sg13_lv_nmos w=2u l=0.5u ng=1     $ as xin_p
xlat_nn dec_n dec_p mid_n vss sg13_lv_nmos w=2u l=0.5u ng=1     $ as xin_p
xlat_pp dec_p dec_n vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1       $ as xin_p
xlat_pn dec_n dec_p vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1       $ as xin_p
xrst_p dec_p clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ reset while clk is high
xrst_n dec_n clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1       $ as xrst_p
xrst_mp mid_p clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ full reset of the middle nodes, so no decision is remembered
xrst_mn mid_n clk_n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1      $ as xrst_mp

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
cw_amp_p amp_p vss 2f     $ wiring
cw_amp_n amp_n vss 2f     $ wiring
cw_mid_p mid_p vss 2f     $ wiring
cw_mid_n mid_n vss 2f     $ wiring
cw_dec_p dec_p vss 2f     $ wiring
cw_dec_n dec_n vss 2f     $ wiring
cw_clk clk_n vss 2f       $ wiring
.ends
