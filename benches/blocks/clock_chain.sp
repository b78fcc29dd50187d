CML divider, converter and output buffer chain

.param ftank=6.4e9
.param atank=0.8
.param period={1/ftank}

* supplies, one per block so its current can be read
vsup vdd 0 {vdd}
vdiv vdd vdd_div 0
vconv vdd vdd_conv 0
vbuf vdd vdd_buf 0

* tank stand-in, differential peak atank around vdd_vco, 25 Ohm a side
vtankp tankp_src 0 sin({vdd_vco} {atank/2} {ftank} 0 0 0)
vtankn tankn_src 0 sin({vdd_vco} {atank/2} {ftank} 0 0 180)
rtankp tankp_src tankp 25
rtankn tankn_src tankn 25

* bias currents, drawn from vsup so the block currents leave them out
idivref vdd iref_div 50u
ibufref vdd iref_buf 50u

* select /2, then /4 from 60 tank periods, then /8 from 100
vsel1 sel1 0 pwl(0 0 {100*period} 0 {100*period+50p} {vdd})
vsel0 sel0 0 pwl(0 0 {60*period} 0 {60*period+50p} {vdd} {100*period} {vdd} {100*period+50p} 0)

* stand-ins for the TSPC taps, 50 Ohm and 30 ps edges
v4 in4_src 0 pulse(0 {vdd} 0 30p 30p {2*period-30p} {4*period})
v4b in4b_src 0 pulse({vdd} 0 0 30p 30p {2*period-30p} {4*period})
v8 in8_src 0 pulse(0 {vdd} 0 30p 30p {4*period-30p} {8*period})
v8b in8b_src 0 pulse({vdd} 0 0 30p 30p {4*period-30p} {8*period})
r4 in4_src in4 50
r4b in4b_src in4b 50
r8 in8_src in8 50
r8b in8b_src in8b 50

* frequency in GHz as a node, for the measurements
vfreq fghz 0 {ftank/1e9}

* known answer for the measurements, 40% duty at /2
vcheck check 0 pulse(-1 1 0 10p 10p {0.8*period-10p} {2*period})

* chain
xdiv vdd_div 0 tankp tankn iref_div d2p d2n cml_div2
xconv vdd_conv 0 d2p d2n ck4 ck4b cml_to_cmos
xbuf vdd_buf 0 iref_buf sel1 sel0 d2p d2n in4 in4b in8 in8b clkp clkn output_buffer

* loads, the TSPC clock input is an estimate
cck4 ck4 0 5f
cck4b ck4b 0 5f
cclkp clkp 0 150f
cclkn clkn 0 150f

.options method=trap
.tran 1p {146*period} 0 {period/60}

.control
run
echo "progress: transient done, measuring"

* define window helpers on the raw time points
define edgecount(sig, lo, hi) mean((sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] ge lo) * (time[1,length(sig)-1] lt hi)) * (length(sig)-1)
define firstrise(sig, lo) vecmin(time[1,length(sig)-1] + 1 - (sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] ge lo))
define winmean(sig, lo, hi) mean(sig[1,length(sig)-1] * (time[1,length(sig)-1] - time[0,length(sig)-2]) * (time[1,length(sig)-1] gt lo) * (time[1,length(sig)-1] le hi)) * (length(sig)-1) / (hi - lo)
define winmax(sig, lo, hi) vecmax(sig * (time gt lo) * (time le hi) - 10 * ((time le lo) + (time gt hi)))
define winmin(sig, lo, hi) vecmin(sig * (time gt lo) * (time le hi) + 10 * ((time le lo) + (time gt hi)))

let per = 1e-9 / v(fghz)[0]
let tank = v(tankp) - v(tankn)
let div = v(d2p) - v(d2n)
let conv = v(ck4) - v(vdd) / 2
let buf = v(clkp) - v(clkn)
let known = v(check)

* place each window half a period before the signal's first rising edge, so no edge sits on a boundary
let t0 = 20 * per
let a_tank = firstrise(tank, t0) - per / 2
let a_div = firstrise(div, t0) - per
let a_conv = firstrise(conv, t0) - per
let a_buf = firstrise(buf, t0) - per
let a_known = firstrise(known, t0) - per

* count 16 output periods at /2
let n_tank = edgecount(tank, a_tank, a_tank + 32 * per)
let n_div = edgecount(div, a_div, a_div + 32 * per)
let n_conv = edgecount(conv, a_conv, a_conv + 32 * per)
let n_buf2 = edgecount(buf, a_buf, a_buf + 32 * per)
let errors = (n_tank ne 32) + (n_div ne 16) + (n_conv ne 16) + (n_buf2 ne 16)

* check the measurements on the known signal
let n_known = edgecount(known, a_known, a_known + 32 * per)
let known_high = known gt 0
let known_duty = 100 * winmean(known_high, a_known, a_known + 32 * per)
let check_errors = (n_known ne 16) + (abs(known_duty - 40) gt 0.5)

* measure swing, duty and current over the same periods
let t1 = a_buf
let t2 = a_buf + 32 * per
let div_swing = 1000 * (winmax(div, t1, t2) - winmin(div, t1, t2))
let swing2 = 1000 * (winmax(buf, t1, t2) - winmin(buf, t1, t2))
let buf_high = buf gt 0
let conv_high = conv gt 0
let i_div = i(vdiv)
let i_conv = i(vconv)
let i_buf = i(vbuf)
let duty2 = 100 * winmean(buf_high, t1, t2)
let conv_duty = 100 * winmean(conv_high, a_conv, a_conv + 32 * per)
let conv_swing = 100 * (winmax(conv, t1, t2) - winmin(conv, t1, t2)) / v(vdd)[0]
let idiv = 1000 * winmean(i_div, t1, t2)
let iconv = 1000 * winmean(i_conv, t1, t2)
let ibuf = 1000 * winmean(i_buf, t1, t2)
echo "progress: /2 window done"

* check /4 over 8 output periods once the switch has settled
let a_buf4 = firstrise(buf, 64 * per) - 2 * per
let n_buf4 = edgecount(buf, a_buf4, a_buf4 + 32 * per)
let swing4 = 1000 * (winmax(buf, a_buf4, a_buf4 + 32 * per) - winmin(buf, a_buf4, a_buf4 + 32 * per))
let errors = errors + (n_buf4 ne 8)

* check /8 over 4 output periods
let a_buf8 = firstrise(buf, 104 * per) - 4 * per
let n_buf8 = edgecount(buf, a_buf8, a_buf8 + 32 * per)
let swing8 = 1000 * (winmax(buf, a_buf8, a_buf8 + 32 * per) - winmin(buf, a_buf8, a_buf8 + 32 * per))
let errors = errors + (n_buf8 ne 4)

echo "tank_edges = $&n_tank"
echo "div2_edges = $&n_div"
echo "conv_edges = $&n_conv"
echo "buf2_edges = $&n_buf2"
echo "buf4_edges = $&n_buf4"
echo "buf8_edges = $&n_buf8"
echo "count_errors = $&errors"
echo "check_duty_pct = $&known_duty"
echo "check_errors = $&check_errors"
echo "div_swing_mvpp = $&div_swing"
echo "swing_mvpp = $&swing2"
echo "duty_pct = $&duty2"
echo "conv_duty_pct = $&conv_duty"
echo "conv_swing_pct = $&conv_swing"
echo "swing4_mvpp = $&swing4"
echo "swing8_mvpp = $&swing8"
echo "idd_div_ma = $&idiv"
echo "idd_conv_ma = $&iconv"
echo "idd_buf_ma = $&ibuf"
.endc

.end
