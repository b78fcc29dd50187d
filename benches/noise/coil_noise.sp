* Coil loss noise into the tank nodes
.include @HEADER@
.include @NETLIST@

* KLU breaks .noise, so the sparse solver runs it
.options sparse

* coil with its centre tap on the oscillator supply, both ends held there
vvco vdd_vco 0 {vdd_vco} ac 1
xcoil tankp tankn vdd_vco 0 coil
vhp tankp 0 {vdd_vco}
vhn tankn 0 {vdd_vco}

* differential current into the tank, as for the core
hsense sense middle vhp 0.5
hsense_n middle 0 vhn -0.5

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
noise v(sense) vvco dec @POINTS@ @FLOW@ @FHIGH@ 1
setplot noise1
wrdata coil_offsets.txt all
destroy all
noise v(sense) vvco lin 1 @CARRIER@ @CARRIER@ 1
setplot noise1
wrdata coil_carrier.txt all
echo "coil done"
.endc

.end
