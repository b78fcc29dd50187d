* coilclk analog top level
.subckt coilclk vdd vss vdd_vco ref_in clk_outp clk_outn
+ clk_logic fb_div2 cmp_out win_bad
+ band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 icp_sel1 icp_sel0
+ hold cp_en det_en amp_code3 amp_code2 amp_code1 amp_code0 out_sel1 out_sel0 div_rst ldo_en

* bias and reference
xbias vdd vss ldo_en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias

* reference path
xrefbuf vdd vss ref_in ref ref_buffer
xlogicdiv vdd vss ref vss clk_logic clk_logicb cmos_div2

* phase detector, pump and filter
xpfd vdd vss ref fb chain_rst up upb dn dnb win_bad pfd
xpump vdd vss iref_cp up upb dn dnb cp_en hold icp_sel1 icp_sel0 vref vctrl charge_pump
xfilter vctrl vss loop_filter

* oscillator
xvco vdd_vco vss tankp tankn vctrl band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 iref_vco vco_core
xcoil tankp tankn vdd_vco vss coil

* amplitude detection
xdet vdd_vco vss tankp tankn vdd_vco det_en iref_det det rep val rep_l peak_detector
xampref vdd vss det_en rep rep_l vref amp_code3 amp_code2 amp_code1 amp_code0 refp refn amp_reference
xcmp vdd vss clk_logic det_en det val refp refn cmp_out comparator

* divider chain, released on a reference edge
* The CML stage and converter run free, so the converter keeps its input bias. Every later
* stage, the retime flop and the PFD are held by chain_rst until the reference edge after
* div_rst falls. fb is retimed onto a div4 edge, so the ripple of the last three stages does
* not reach the PFD. A second retime onto div2 missed its edge at ss.
xrelease vdd vss ref div_rst chain_rst div_release
xdiv2 vdd vss tankp tankn iref_cml div2p div2n cml_div2
xconv vdd vss div2p div2n div2 div2b cml_to_cmos
xdiv4 vdd vss div2 chain_rst div4 div4b tspc_div2
xdiv8 vdd vss div4 chain_rst div8 div8b tspc_div2
xdiv16 vdd vss div8 chain_rst div16b div16 cmos_div2
xdiv32 vdd vss div16 chain_rst fbrb fbr cmos_div2
xretime4 vdd vss div4 chain_rst fbr fbb fb tspc_dff
xfbdiv vdd vss fb vss fb_div2 fb_div2b cmos_div2

* converter clock output
xout vdd vss iref_buf out_sel1 out_sel0 div2p div2n div4 div4b div8 div8b clk_outp clk_outn output_buffer

* wiring between blocks
cw_vctrl vctrl vss 20f
cw_ref ref vss 10f
cw_fb fb vss 10f
cw_clk_logic clk_logic vss 15f
cw_div2 div2p vss 8f
cw_div2n div2n vss 8f
cw_det det vss 3f
cw_rep rep vss 3f
cw_val val vss 3f
cw_rep_l rep_l vss 3f
cw_vref vref vss 10f
.ends coilclk
