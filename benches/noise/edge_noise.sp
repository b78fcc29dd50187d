* Edge noise of the reference and feedback paths at their crossings
.include @HEADER@
.include @NETLIST@

* KLU breaks .noise, so the sparse solver runs it
.options sparse

* supplies
vdd vdd 0 {vdd}

* Each block on the paths, every net that drives a gate or a passive brought out and held
* through 1 mOhm at its voltage at a crossing. The nets within a device stack stay free.
@PROBES@

* noise input, required by the analysis and coupled to nothing
vnin nin 0 0 ac 1
rnin nin 0 1k

.control
set sqrnoise
set wr_singlescale
set wr_vecnames
@RUNS@
echo "edge noise done"
.endc

.end
