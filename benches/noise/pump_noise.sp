* Pump and filter noise into vctrl at the lock voltage
.include @HEADER@
.include @NETLIST@
.include @PART@

* KLU breaks .noise, so the sparse solver runs it
.options sparse

* supplies
vdd vdd 0 {vdd}

* bias, pump and filter as in the IP, the pump enabled at the reset current code
xip vdd 0 ldo_en up upb dn dnb cp_en hold icp_sel1 icp_sel0 vctrl pump_part
vldo ldo_en 0 {vdd}
vcpen cp_en 0 {vdd}
vhold hold 0 0
vicp1 icp_sel1 0 0
vicp0 icp_sel0 0 {vdd}

* PFD outputs, both switches on for the reset pulse
vup up 0 {vdd}
vupb upb 0 0
vdn dn 0 {vdd}
vdnb dnb 0 0

* Hold vctrl at the lock voltage and sense the current into it
vctl held 0 @VCTRL@ ac 1
vsense held vctrl 0
hsense sense 0 vsense 1

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(sense) vctl dec @POINTS@ @FLOW@ @FHIGH@ 1
setplot noise1
wrdata pump_on.txt all
destroy all

* switches off, the pump idle
alter vup dc = 0
alter vupb dc = @VDD@
alter vdn dc = 0
alter vdnb dc = @VDD@
noise v(sense) vctl dec @POINTS@ @FLOW@ @FHIGH@ 1
setplot noise1
wrdata pump_idle.txt all
echo "pump noise done"
.endc

.end
