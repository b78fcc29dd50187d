Divider release retimed by the reference

.param band = 9
.param vtune = 0.6
.param code = 24
.param tref = 5n
.param tedge = 100p
.param tshift = 0

* supplies
vsup vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* bias, as in the IP
xbias vdd 0 vdd vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xmcp iref_cp iref_cp 0 0 sg13_lv_nmos w=2u l=1u ng=1    ; stands for the pump's input diode
xmdet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=1u ng=1 ; stands for the detector's input diode

* reference through 50 Ohm with 100 ps edges, rising edges at 1 ns plus whole periods
vrefin ref_src 0 pulse(0 {vdd} {1n-tedge/2+tshift} {tedge} {tedge} {tref/2-tedge} {tref})
rrefin ref_src ref_in 50
xrefbuf vdd 0 ref_in ref ref_buffer
xlogicdiv vdd 0 ref 0 clk_logic clk_logicb cmos_div2
cw_ref ref 0 10f
cw_clk_logic clk_logic 0 15f

* div_rst as the logic drives it, 0.3 ns after the ref edges at 6 and 16 ns, so the flop
* takes the reset at 11 ns and releases the chain at 21 ns
vdivrst ddiv_rst 0 pwl(0 0 {6.3n-25p+tshift} 0 {6.3n+25p+tshift} {vdd} {16.3n-25p+tshift} {vdd} {16.3n+25p+tshift} 0)
rdivrst ddiv_rst div_rst 500

* retiming flop
xrelease vdd 0 ref div_rst chain_rst div_release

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
xpfd vdd 0 ref fb chain_rst up upb dn dnb win_bad pfd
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

* kick the tank out of balance
.ic v(tankp)=1.0 v(tankn)=0.9

.control
pre_set num_threads=1
let vh = 0.5*@vsup[dc]
set vh = $&vh

* find the band and vctrl for 6.4 GHz with short runs of the oscillator
let vlist = vector(3)
let flist = vector(3)
let bandnow = 9
let vtry = 0.6
let iter = 0
repeat 3
  alterparam band = $&bandnow
  alterparam vtune = $&vtry
  reset
  save v(tankp) v(tankn)
  tran 2.8p 6n 0 2.8p
  let tank = v(tankp) - v(tankn)
  meas tran tz1 when tank=0 rise=1 td=3n
  meas tran tz2 when tank=0 rise=17 td=3n
  let fghz = 16/(tz2 - tz1)/1e9
  echo "search: band $&bandnow, vctrl $&vtry V, $&fghz GHz"
  let vlist[iter] = vtry
  let flist[iter] = fghz
  destroy all

  * Move by whole band steps of about 1.25% after the first run, then bracket 6.4 GHz.
  if iter = 0
    let bandnow = bandnow + floor(ln(flist[0]/6.4)/0.0125 + 0.5)
    let vtry = 0.45
  else
    let vtry = 0.75
  end
  let iter = iter + 1
end
let slope = (flist[2] - flist[1])/(vlist[2] - vlist[1])
let vfit = vlist[1] + (6.4 - flist[1])/slope
set b = $&bandnow
echo "release_band = $b"
echo "release_vctrl_v = $&vfit"
alterparam vtune = $&vfit

* Release at three phases of the divided clock, the reference shifted by a third of a div2 period each time.
set phases = ( 0 104p 208p )
let worst = 0
let k = 1
repeat 3
  set shift = $phases[$&k]
  alterparam tshift = $shift
  reset
  echo "release run: reference shifted by $shift"
  save v(tankp) v(tankn) v(ref) v(fb) v(fbr) v(chain_rst) v(up) v(dn) v(win_bad) v(div2p) v(div2n) v(div2) v(div4)
  tran 2.8p 38n 0 2.8p
  rusage totalcputime
  let tank = v(tankp) - v(tankn)
  let d2 = v(div2p) - v(div2n)
  meas tran tz1 when tank=0 rise=1 td=28n
  meas tran tz2 when tank=0 rise=33 td=28n
  let period = (tz2 - tz1)/32
  let fghz = 1e-9/period
  meas tran amp max tank from=28n to=34n

  * reset taken at 11 ns, released at 21 ns
  meas tran rst_rise when v(chain_rst)=$vh rise=1 td=10n
  meas tran rst_fall when v(chain_rst)=$vh fall=1 td=20n
  meas tran ref_hold when v(ref)=$vh rise=1 td=10.5n
  meas tran ref_release when v(ref)=$vh rise=1 td=20.5n
  meas tran fb_first when v(fb)=$vh rise=1 td=rst_fall
  meas tran ref_next when v(ref)=$vh rise=1 td=ref_release

  * Watch fb from 2 ns after the reset is taken. The stages reach their reset states through
  * the ripple, which ends about 1 ns after the taking edge at ss.
  meas tran fb_dc_max max v(fb) from=13n to=21n
  meas tran fb_dc_min min v(fb) from=13n to=21n
  let ref_nearest = ref_release
  if abs(fb_first - ref_next) < abs(fb_first - ref_nearest)
    let ref_nearest = ref_next
  end
  let release_error = (fb_first - ref_nearest)*1e12
  let clk_to_rst = (rst_fall - ref_release)*1e12
  let take_ps = (rst_rise - ref_hold)*1e12
  let cycles = (fb_first - rst_fall)/period
  let fb_held = fb_dc_max - fb_dc_min
  if abs(release_error) > abs(worst)
    let worst = release_error
  end

  * first stage edges after release, and the tank edge that the fb edge follows
  meas tran d2_first when d2=0 cross=1 td=rst_fall
  meas tran div2_first when v(div2)=$vh cross=1 td=rst_fall
  meas tran div4_first when v(div4)=$vh cross=1 td=rst_fall
  meas tran fbr_first when v(fbr)=$vh rise=1 td=rst_fall
  let tank_first = (d2_first - rst_fall)*1e12
  let div2_ps = (div2_first - rst_fall)*1e12
  let div4_ps = (div4_first - rst_fall)*1e12
  let fbr_ps = (fbr_first - rst_fall)*1e12
  meas tran fb_late when v(fb)=$vh rise=1 td=30n
  let ttank = 0
  let j = 1
  repeat 40
    meas tran tzj when tank=0 rise=$&j td=25n
    if tzj < fb_late
      let ttank = tzj
    end
    let j = j + 1
  end
  let tank_to_fb = (fb_late - ttank)*1e12

  * the PFD must not fire up on the releasing edge, nor pulse long after it
  meas tran up_max max v(up) from=rst_fall to=ref_next
  meas tran dn_max max v(dn) from=rst_fall to=fb_first
  let up_on_release = up_max gt $vh
  meas tran up_first_rise when v(up)=$vh rise=1 td=rst_fall
  meas tran up_first_fall when v(up)=$vh fall=1 td=up_first_rise
  meas tran dn_first_rise when v(dn)=$vh rise=1 td=rst_fall
  meas tran dn_first_fall when v(dn)=$vh fall=1 td=dn_first_rise
  let up_first_ps = (up_first_fall - up_first_rise)*1e12
  let dn_first_ps = (dn_first_fall - dn_first_rise)*1e12
  meas tran bad_after find v(win_bad) at=37n

  echo "release_{$&k}_vco_ghz = $&fghz"
  echo "release_{$&k}_tank_amp_v = $&amp"
  echo "release_{$&k}_clk_to_rst_ps = $&clk_to_rst"
  echo "release_{$&k}_reset_take_ps = $&take_ps"
  echo "release_{$&k}_fb_held_v = $&fb_held"
  echo "release_{$&k}_first_cml_edge_ps = $&tank_first"
  echo "release_{$&k}_first_div2_edge_ps = $&div2_ps"
  echo "release_{$&k}_first_div4_edge_ps = $&div4_ps"
  echo "release_{$&k}_first_ripple_fb_ps = $&fbr_ps"
  echo "release_{$&k}_cycles_to_fb = $&cycles"
  echo "release_{$&k}_tank_to_fb_ps = $&tank_to_fb"
  echo "release_{$&k}_error_ps = $&release_error"
  echo "release_{$&k}_up_on_release = $&up_on_release"
  echo "release_{$&k}_dn_before_fb_v = $&dn_max"
  echo "release_{$&k}_up_first_ps = $&up_first_ps"
  echo "release_{$&k}_dn_first_ps = $&dn_first_ps"
  echo "release_{$&k}_win_bad_v = $&bad_after"
  destroy all
  let k = k + 1
end
echo "release_error_ps = $&worst"
rusage totalcputime
.endc

.end
