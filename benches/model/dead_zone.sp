* Net pump charge a reference cycle against small phase errors, vctrl held
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* Skip gmin stepping
* It fails on this deck every time and spends about 5 s before source stepping converges.
.options gminsteps=0

* supplies
vdd vdd 0 {vdd}

* Reference through 50 Ohm with 100 ps edges, each edge placed against its fb edge
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* Clock and data of the fb retime flop, standing in for div4 and the last divider
* fb rises on the div4 edge that finds fbr high and falls four div4 periods later.
vdiv4 drive_div4 0 pulse(0 {vdd} @CLOCK_DELAY@ 40p 40p 272.5p 625p)
rdiv4 drive_div4 div4 500
vfbr drive_fbr 0 pulse(0 {vdd} @DATA_DELAY@ 50p 50p 2.45n 5n)
rfbr drive_fbr fbr 500

* Drop div_rst before the releasing edge, through 500 Ohm as by the logic
vdivrst drive_div_rst 0 pwl(0 {vdd} 0.3n {vdd} 0.35n 0)
rdivrst drive_div_rst div_rst 500

* bias, reference buffer, clk_logic divider, release flop, retime flop, fb divider, PFD, pump and filter
xip vdd 0 ref_in div4 fbr div_rst hold cp_en icp_sel1 icp_sel0 ldo_en vctrl win_bad window_part

* logic input on win_bad
cbad win_bad 0 5f

* Hold vctrl at the lock voltage, so each cycle's charge is the current into this source
vctl vctrl 0 @VCTRL@

* Bias on, pump on at the reset current code, hold released after the operating point
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500
vhold drive_hold 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rhold drive_hold hold 500
vcpen drive_cp_en 0 {vdd}
rcpen drive_cp_en cp_en 500
vicp1 drive_icp1 0 0
ricp1 drive_icp1 icp_sel1 500
vicp0 drive_icp0 0 {vdd}
ricp0 drive_icp0 icp_sel0 500

.control
save v(xip.ref) v(xip.fb) v(win_bad) v(xip.up) v(xip.dn) v(xip.fb_div2) v(xip.clk_logic) v(vctrl) i(vctl)
tran @STEP@ @STOP@ 0 @MAXSTEP@
set wr_singlescale
wrdata dead_zone_edges.txt v(xip.ref) v(xip.fb) v(win_bad) v(xip.up) v(xip.dn) v(xip.fb_div2) v(xip.clk_logic) v(vctrl)
wrdata dead_zone_current.txt i(vctl)
.endc

.end
