* Edges of the reference and feedback paths
.include @HEADER@
.include @NETLIST@
.include @PART@

* The operating point fails at ff_1v26_m40C without a shunt of 10 GOhm or less on every node,
* which draws 0.1 nA at 1 V.
.options method=trap rshunt=1e10

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* reference through 50 Ohm with 100 ps edges
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* chain released, through 500 Ohm as from the logic
vdivrst drive_div_rst 0 0
rdivrst drive_div_rst div_rst 500

* reference and feedback paths, core and coil, output buffer and pump as in the IP
xip vdd 0 vdd_vco ref_in vctrl div_rst band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ det_en ldo_en cp_en hold icp_sel1 icp_sel0 out_sel1 out_sel0 clk_outp clk_outn tankp tankn edges_part

* converter clock input
cload_p clk_outp 0 150f
cload_n clk_outn 0 150f

* detector off, bias on, /2 output, pump at the reset current code
vdet drive_det 0 0
rdet drive_det det_en 500
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500
vsel1 drive_sel1 0 0
rsel1 drive_sel1 out_sel1 500
vsel0 drive_sel0 0 0
rsel0 drive_sel0 out_sel0 500
vhold drive_hold 0 0
rhold drive_hold hold 500
vicp1 drive_icp1 0 0
ricp1 drive_icp1 icp_sel1 500
vicp0 drive_icp0 0 {vdd}
ricp0 drive_icp0 icp_sel0 500
vcpen drive_cp_en 0 {vdd}
rcpen drive_cp_en cp_en 500

* band and tail codes through 500 Ohm, as from the logic
@CODES@

* control voltage of the lock point
vctl vctrl 0 @VCTRL@

* Start the tank with a kick of charge across it
istart tankn tankp pwl(@START@)

* Start the CML divider off its balanced state, which the symmetric deck held for 3.5 ns at
* ss_1v14_125C before the divider began to toggle and moved the tank frequency by 0.025%
.ic v(xip.div2p)={vdd} v(xip.div2n)={vdd-0.3}

.control
save @SAVES@
tran @STEP@ @STOP@ 0 @STEP@
set wr_singlescale
set wr_vecnames
wrdata edges_nets.txt @SAVES@
echo "edges transient done"
.endc

.end
