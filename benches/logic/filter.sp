* Loop filter and vctrl wiring at the corner
.include @HEADER@
.include @NETLIST@
.include @PART@

* Drive the filter alone with a unit AC current
iin 0 vctrl dc 0 ac 1
xfilter 0 vctrl filter_part

.control
ac dec 10 10k 100g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))

* Total capacitance from the low-frequency reactance, C2 far above the pole
meas ac xlow find zi at=10k
meas ac xhigh find zi at=100g
let ctotal = -1/(2*pi*10k*xlow)
let c2 = -1/(2*pi*100g*xhigh)

* R from the series branch at 100 MHz with C2 taken out
meas ac rmid find zr at=100meg
meas ac xmid find zi at=100meg
let gmid = rmid/(rmid^2 + xmid^2)
let bmid = -xmid/(rmid^2 + xmid^2) - 2*pi*100meg*c2
let r = gmid/(gmid^2 + bmid^2)
let c1 = ctotal - c2
echo "r_ohm = $&r"
echo "c1_f = $&c1"
echo "c2_f = $&c2"
.endc
.end
