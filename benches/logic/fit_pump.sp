* Charge pump up and down currents against the control voltage
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* supplies
vdd vdd 0 {vdd}

* bias and pump as in the IP, the pump at the reset current code
xip vdd 0 ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl pump_part
vldo ldo_en 0 {vdd}
vcpen cp_en 0 {vdd}
vhold hold 0 0
vicp1 icp_sel1 0 0
vicp0 icp_sel0 0 {vdd}

* PFD outputs, up alone at first
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 0
vdnb dnb 0 {vdd}

* control voltage held by the bench
vctl vctrl 0 0.6

.control
save i(vctl) v(xip.vref)
dc vctl @VLOW@ @VHIGH@ @VSTEP@
let up_current = i(vctl)
set wr_singlescale
wrdata pump_up.txt up_current v(xip.vref)

* down alone
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = @VDD@
alter vdnb dc = 0
dc vctl @VLOW@ @VHIGH@ @VSTEP@
let down_current = -i(vctl)
wrdata pump_down.txt down_current v(xip.vref)
.endc

.end
