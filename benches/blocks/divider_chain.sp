Feedback divider chain on the transistor oscillator

.param band = 15
.param vtune = 0.35
.param code = 63
.param trelease = 6n

* supplies
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* bias, as in the IP
xbias vdd 0 vdd vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1    ; stands for the pump's input diode
xmdet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=1u ng=1 ; stands for the detector's input diode

* oscillator
xvco vdd_vco 0 tankp tankn vctrl band3 band2 band1 band0
+ tail5 tail4 tail3 tail2 tail1 tail0 iref_vco vco_core
xcoil tankp tankn vdd_vco 0 coil
vctl vctrl_src 0 {vtune}
rctl vctrl_src vctrl 8k

* band and tail bits through 1 kOhm, as the logic drives them
vb3 db3 0 {vdd*floor(band/8)}
vb2 db2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vb1 db1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vb0 db0 0 {vdd*(band - 2*floor(band/2))}
rb3 db3 band3 1k
rb2 db2 band2 1k
rb1 db1 band1 1k
rb0 db0 band0 1k
vt5 dt5 0 {vdd*floor(code/32)}
vt4 dt4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vt3 dt3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vt2 dt2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vt1 dt1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vt0 dt0 0 {vdd*(code - 2*floor(code/2))}
rt5 dt5 tail5 1k
rt4 dt4 tail4 1k
rt3 dt3 tail3 1k
rt2 dt2 tail2 1k
rt1 dt1 tail1 1k
rt0 dt0 tail0 1k

* Hold the chain in reset while the tank starts, then release it through 500 Ohm
vrst drst 0 pwl(0 {vdd} {trelease} {vdd} {trelease+50p} 0)
rrst drst chain_rst 500

* divider chain, as in the top level
xdiv2 vdd 0 tankp tankn iref_cml div2p div2n cml_div2
xconv vdd 0 div2p div2n div2 div2b cml_to_cmos
xdiv4 vdd 0 div2 chain_rst div4 div4b tspc_div2
xdiv8 vdd 0 div4 chain_rst div8 div8b tspc_div2
xdiv16 vdd 0 div8 chain_rst div16b div16 cmos_div2
xdiv32 vdd 0 div16 chain_rst fbrb fbr cmos_div2
xretime4 vdd 0 div4 chain_rst fbr fbb fb tspc_dff
xfbdiv vdd 0 fb 0 fb_div2 fb_div2b cmos_div2

* successors: output buffer at /2, PFD and the logic's fb_div2 input
xout vdd 0 iref_buf 0 0 div2p div2n div4 div4b div8 div8b clk_outp clk_outn output_buffer
cclkp clk_outp 0 150f
cclkn clk_outn 0 150f
xpfd vdd 0 0 fb chain_rst up upb dn dnb win_bad pfd
cup up 0 10f                ; pump switch gate estimate
cupb upb 0 10f              ; pump switch gate estimate
cdn dn 0 10f                ; pump switch gate estimate
cdnb dnb 0 10f              ; pump switch gate estimate
cbad win_bad 0 5f           ; logic input estimate
cfbdiv fb_div2 0 5f         ; logic input estimate

* wiring between blocks, as in the top level
cw_fb fb 0 10f
cw_div2 div2p 0 8f
cw_div2n div2n 0 8f
cw_rst chain_rst 0 20f

* kick the tank out of balance
.ic v(tankp)=1.0 v(tankn)=0.9

.control
pre_set num_threads=1
let vh = 0.5*@vsup[dc]
set vh = $&vh


set cases = ( 15 15 0 0 )
set tunes = ( 0.35 0.35 0.85 0.85 )
set codes = ( 63 13 63 4 )
set names = ( low_full low_small high_full high_small )
set stops = ( 110n 110n 93n 93n )
set total_errors = 0
let k = 1
repeat 4
  set b = $cases[$&k]
  set vt = $tunes[$&k]
  set c = $codes[$&k]
  set name = $names[$&k]
  set tstop = $stops[$&k]
  alterparam band = $b
  alterparam vtune = $vt
  alterparam code = $c
  reset
  echo "running $name: band $b, vctrl $vt V, tail code $c"
  save v(tankp) v(tankn) v(div2p) v(div2n) v(div2) v(div4) v(div8) v(div16) v(fb) v(chain_rst)
  tran 2.8p $tstop 0 2.8p
  rusage totalcputime
  * define window helpers on the time points of this run
  define edgecount(sig, lo, hi) mean((sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] ge lo) * (time[1,length(sig)-1] lt hi)) * (length(sig)-1)
  define lastrise(sig, hi) vecmax((time[1,length(sig)-1] + 1) * (sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] lt hi)) - 1

  let tank = v(tankp) - v(tankn)
  let d2 = v(div2p) - v(div2n)
  let s2 = v(div2) - $vh
  let s4 = v(div4) - $vh
  let s8 = v(div8) - $vh
  let s16 = v(div16) - $vh
  let sfb = v(fb) - $vh
  meas tran amp max tank from=4n to=6n
  meas tran fb1 when v(fb)=$vh rise=2 td=6n
  meas tran fb17 when v(fb)=$vh rise=18 td=6n
  let vco_ghz = 32*16/(fb17 - fb1)/1e9

  * Reset must hold every counting stage while the tank runs. The CML divider and the
  * converter run free by design, so their edges are not counted here.
  let held = edgecount(s4, 3n, 6n) + edgecount(s8, 3n, 6n) + edgecount(s16, 3n, 6n) + edgecount(sfb, 3n, 6n)

  * tank cycles in the first fb period after release
  meas tran fb_first when v(fb)=$vh rise=1 td=6n
  let first_cycles = edgecount(tank, fb_first, fb1)

  * Count every stage over 16 fb periods, from the second fb edge after release. The first period
  * holds the release itself, which the div_release bench times.
  let errors = 0
  let j = 2
  repeat 16
    let jn = j + 1
    meas tran ta when v(fb)=$vh rise=$&j td=6n
    meas tran tb when v(fb)=$vh rise=$&jn td=6n
    let errors = errors + abs(edgecount(tank, ta, tb) - 32) + abs(edgecount(d2, ta, tb) - 16) + abs(edgecount(s2, ta, tb) - 16)
    let errors = errors + abs(edgecount(s4, ta, tb) - 8) + abs(edgecount(s8, ta, tb) - 4) + abs(edgecount(s16, ta, tb) - 2)
    let j = j + 1
  end

  let errors = floor(errors + 0.5)

  * Fail a case whose fb stops short of the 17 periods, because its counts can't be read.
  let fb_edges = floor(edgecount(sfb, 6n, 1) + 0.5)
  if fb_edges < 18
    let errors = 999
  end
  let held = floor(held + 0.5)

  * delays at the last fb edge, each from the latest input edge before it
  let t32 = fb17
  let t2 = lastrise(s2, t32)
  let t2p = lastrise(d2, t2)
  let ttank = lastrise(tank, t2p)
  let d_cml = (t2p - ttank)*1e12
  let d_conv = (t2 - t2p)*1e12
  let d_retime = (t32 - t2)*1e12
  let d_chain = (t32 - ttank)*1e12
  echo "divider_{$name}_tank_amp_v = $&amp"
  echo "divider_{$name}_vco_ghz = $&vco_ghz"
  echo "divider_{$name}_reset_leaks = $&held"
  echo "divider_{$name}_count_errors = $&errors"
  echo "divider_{$name}_first_period_cycles = $&first_cycles"
  echo "divider_{$name}_cml_delay_ps = $&d_cml"
  echo "divider_{$name}_conv_delay_ps = $&d_conv"
  echo "divider_{$name}_retime_delay_ps = $&d_retime"
  echo "divider_{$name}_tank_to_fb_ps = $&d_chain"
  let total_errors = $total_errors + errors + held
  set total_errors = $&total_errors
  destroy all
  let k = k + 1
end
echo "divider_count_errors = $total_errors"
rusage totalcputime
.endc

.end
