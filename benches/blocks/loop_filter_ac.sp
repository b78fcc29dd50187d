Loop filter impedance
.options method=trap

* Drive the filter alone with a unit AC current
iin 0 vctrl dc 0 ac 1
xfilter vctrl 0 loop_filter

.control
ac dec 50 10k 100g
let zr = real(v(vctrl))
let zi = imag(v(vctrl))

* Total capacitance from the low-frequency reactance
meas ac xlow find zi at=10k
let ctotal = -1/(2*pi*10k*xlow)

* C2 from the reactance far above the pole
meas ac xhigh find zi at=100g
let c2 = -1/(2*pi*100g*xhigh)

* R from the series branch at 100 MHz, with C2 taken out
meas ac rmid find zr at=100meg
meas ac xmid find zi at=100meg
let gmid = rmid/(rmid^2 + xmid^2)
let bmid = -xmid/(rmid^2 + xmid^2) - 2*pi*100meg*c2
let r = gmid/(gmid^2 + bmid^2)
let c1 = ctotal - c2

let value = r/1e3
echo "r_kohm = $&value"
let value = c1*1e12
echo "c1_pf = $&value"
let value = c2*1e15
echo "c2_ff = $&value"
let value = 1/(2*pi*r*c1)/1e6
echo "zero_mhz = $&value"
.endc
.end
