* Release edge and the load on vctrl
.include @HEADER@
.include @NETLIST@
.include @PART@

* Newton tolerances and maximum step as in the settling run, so chain_rst falls here at the same
* time after its ref edge as it will there.
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10

* supplies
vdd vdd 0 {vdd}

* reference, 200 MHz through 50 Ohm with 100 ps edges
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* reference path, logic clock divider, release flop and PFD as in the IP
xrelease vdd 0 ref_in clk_logic div_rst chain_rst fb release_part

* fb held low, as the chain holds it in reset
vfb drive_fb 0 0
rfb drive_fb fb 500

* Bridge the logic's inputs at half the supply. Equal thresholds keep the bridge from
* passing an unknown state, which the logic would see as a second clock edge.
ain [clk_logic] [clk_d] input_bridge
.model input_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=5p fall_delay=5p
alow fb_d tie_low
alow2 cmp_d tie_low
alow3 win_bad_d tie_low
.model tie_low d_pulldown(load=1f)

* reset and register writes
astim [power_on_d rst_n_d addr3 addr2 addr1 addr0 wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d] stimulus
.model stimulus d_source input_file="@STIM@"

* control logic
actrl [clk_d rst_n_d fb_d cmp_d win_bad_d addr3 addr2 addr1 addr0
+      wdata7 wdata6 wdata5 wdata4 wdata3 wdata2 wdata1 wdata0 write_d]
+     [band3_d band2_d band1_d band0_d tail5_d tail4_d tail3_d tail2_d tail1_d tail0_d
+      icp1_d icp0_d hold_d cp_en_d det_en_d amp3_d amp2_d amp1_d amp0_d out1_d out0_d
+      div_rst_logic ldo_en_d rdata7_d rdata6_d rdata5_d rdata4_d rdata3_d rdata2_d rdata1_d rdata0_d
+      locked_d cal_done_d cal_fail_d] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["@ROOT@/build/logic/coilclk_ctrl_bench.vvp"] delay=10p

* The co-simulated logic gives its reset values only after time zero, so a 1 ns power-on
* pulse holds div_rst at its reset value through the operating point.
adivrst_por [div_rst_logic power_on_d] div_rst_d power_on_or
.model power_on_or d_or rise_delay=5p fall_delay=5p

* Drive div_rst through 500 Ohm with 50 ps edges
aout [div_rst_d] [ddiv_rst] output_bridge
.model output_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
rdiv_rst ddiv_rst div_rst 500

* bias, pump and filter on vctrl, the pump enabled with its switches idle
xload vdd 0 ldo_en hold cp_en icp_sel1 icp_sel0 up upb dn dnb vctrl load_part
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500
vhold drive_hold 0 0
rhold drive_hold hold 500
vcpen drive_cp_en 0 {vdd}
rcpen drive_cp_en cp_en 500
vicp1 drive_icp1 0 0
ricp1 drive_icp1 icp_sel1 500
vicp0 drive_icp0 0 {vdd}
ricp0 drive_icp0 icp_sel0 500
vup drive_up 0 0
rup drive_up up 500
vupb drive_upb 0 {vdd}
rupb drive_upb upb 500
vdn drive_dn 0 0
rdn drive_dn dn 500
vdnb drive_dnb 0 {vdd}
rdnb drive_dnb dnb 500

* step vctrl to read the charge it draws
vctl vctrl 0 pwl(0 @VCTRL@ @STEP_TIME@ @VCTRL@ @STEP_END@ @VCTRL_HIGH@)

.control
set xtrtol=7
save v(xrelease.ref) v(chain_rst) i(vctl)
tran 10p @STOP@ 0 @MAXSTEP@
wrdata prerun_edges.txt v(xrelease.ref) v(chain_rst) i(vctl)
.endc

.end
