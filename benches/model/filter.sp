* Impedance on vctrl of the loop filter with the idle pump, and the pump's leakage
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* supplies
vdd vdd 0 {vdd}

* bias, pump and filter as in the IP, the pump enabled with its switches off
xip vdd 0 ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl filter_part
vldo ldo_en 0 {vdd}
vcpen cp_en 0 {vdd}
vhold hold 0 0
vicp1 icp_sel1 0 0
vicp0 icp_sel0 0 {vdd}
vup up 0 0
vupb upb 0 {vdd}
vdn dn 0 0
vdnb dnb 0 {vdd}

* Set the DC level of vctrl through a large inductor, which the AC run subtracts
vfeed feed 0 0.6
lfeed feed vctrl @FEED@
iac 0 vctrl dc 0 ac 1

.control
* Leakage into vctrl over the window
dc vfeed @VLOW@ @VHIGH@ @VSTEP@
let leakage = i(vfeed)
set wr_singlescale
wrdata filter_leakage.txt leakage

* Impedance at each level of the window
@LEVELS@
.endc

.end
