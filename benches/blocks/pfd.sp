PFD phase sweep

.param dly=0
.param tref=5n
.param tedge=60p

* supply the bench
vdd vdd 0 {vdd}
vss vss 0 0

* drive ref and fb through 50 Ohm, fb shifted by dly
vref ref_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {tref/2-tedge} {tref})
rref ref_src ref 50
vfb  fb_src  0 pulse(0 {vdd} {1n+dly} {tedge} {tedge} {tref/2-tedge} {tref})
rfb  fb_src  fb  50

xdut vdd vss ref fb vss up upb dn dnb win_bad pfd

* Load the outputs with the charge pump, biased and pumping into the filter as in lock
* The pump and its bias have their own supply, so i(vdd) stays the PFD's current. hold is
* released after the operating point, so vctrl starts at vref.
vdd_pump vdd_pump 0 {vdd}
ven en 0 {vdd}
vcpen cpen 0 {vdd}
vsel1 sel1 0 0
vsel0 sel0 0 {vdd}
vhold holdsrc 0 pwl(0 {vdd} 0.5n {vdd} 0.55n 0)
rhold holdsrc hold 500
xbias vdd_pump vss en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
xpump vdd_pump vss iref_cp up upb dn dnb cpen hold sel1 sel0 vref vctrl charge_pump
xfilter vctrl vss loop_filter
cwvctrl vctrl vss 20f                ; wiring

* Receivers of the other bias outputs (estimated, NMOS diodes)
xlvco iref_vco iref_vco vss vss sg13_lv_nmos w=8u l=2u ng=4
xlcml iref_cml iref_cml vss vss sg13_lv_nmos w=8u l=2u ng=4
xlbuf iref_buf iref_buf vss vss sg13_lv_nmos w=8u l=2u ng=4
xldet iref_det iref_det vss vss sg13_lv_nmos w=2u l=2u

* logic input and wiring on win_bad, estimated until the logic is placed
cbad win_bad vss 5f

.options method=trap

.control
let vh = 0.5*@vdd[dc]
set vh = $&vh
set reset_max = 0
set reset_min = 1000
set errors = 0

* Measure the third cycle, whose ref edge is at 11 ns.
foreach sign 1 -1
  if $sign > 0
    set side = late
  else
    set side = early
  end

  * sweep the listed phase errors
  foreach name 0 50 200 400 600 1000
    let shift = $sign*$name*1e-12
    alterparam dly = $&shift
    reset
    echo "running fb $side by $name ps"
    tran 5p 22n 0 5p
    meas tran up_rise when v(up)=$vh rise=1 td=9.5n
    meas tran up_fall when v(up)=$vh fall=1 td=9.5n
    meas tran dn_rise when v(dn)=$vh rise=1 td=9.5n
    meas tran dn_fall when v(dn)=$vh fall=1 td=9.5n
    meas tran bad_min min v(win_bad) from=11.5n to=21.5n
    meas tran bad_max max v(win_bad) from=11.5n to=21.5n
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12
    let second_rise = up_rise
    if dn_rise > up_rise
      let second_rise = dn_rise
    end
    let first_fall = up_fall
    if dn_fall < up_fall
      let first_fall = dn_fall
    end
    let reset_ps = (first_fall - second_rise)*1e12
    if reset_ps > $reset_max
      set reset_max = $&reset_ps
    end
    if reset_ps < $reset_min
      set reset_min = $&reset_ps
    end
    let bad = 0
    if bad_min > $vh
      let bad = 1
    end
    let glitch = 0
    if bad_max - bad_min > $vh
      let glitch = 1
    end
    echo "pfd_{$side}_{$name}_up_ps = $&up_ps"
    echo "pfd_{$side}_{$name}_dn_ps = $&dn_ps"
    echo "pfd_{$side}_{$name}_reset_ps = $&reset_ps"
    echo "pfd_{$side}_{$name}_win_bad = $&bad"
    echo "pfd_{$side}_{$name}_win_bad_glitch = $&glitch"
    if $name < 500
      let errors = $errors + bad + glitch
    else
      let errors = $errors + 1 - bad + glitch
    end
    set errors = $&errors

    * delays and output skew at zero phase error
    if $name = 0
      meas tran ref_cross when v(ref)=$vh rise=1 td=9.5n
      meas tran fb_cross when v(fb)=$vh rise=1 td=9.5n
      meas tran upb_fall when v(upb)=$vh fall=1 td=9.5n
      meas tran dnb_fall when v(dnb)=$vh fall=1 td=9.5n
      let ref_to_up = (up_rise - ref_cross)*1e12
      let fb_to_dn = (dn_rise - fb_cross)*1e12
      let up_skew = (up_rise - upb_fall)*1e12
      let dn_skew = (dn_rise - dnb_fall)*1e12
      meas tran supply_avg avg i(vdd) from=11n to=21n
      let supply_ua = -supply_avg*1e6
      set ref_to_up = $&ref_to_up
      set fb_to_dn = $&fb_to_dn
      set up_skew = $&up_skew
      set dn_skew = $&dn_skew
      set supply_ua = $&supply_ua
    end
  end

  * bisect the window edge between 200 and 1000 ps
  set low = 200
  set high = 1000
  repeat 6
    let middle = ($low + $high)/2
    set middle = $&middle
    let shift = $sign*$middle*1e-12
    alterparam dly = $&shift
    reset
    echo "bisecting fb $side, trying $middle ps"
    tran 5p 22n 0 5p
    meas tran bad_at find v(win_bad) at=20.5n
    if bad_at > $vh
      set high = $middle
    else
      set low = $middle
    end
  end
  let window_ps = ($low + $high)/2
  echo "pfd_window_{$side}_ps = $&window_ps"
end

echo "pfd_ref_to_up_ps = $ref_to_up"
echo "pfd_fb_to_dn_ps = $fb_to_dn"
echo "pfd_up_after_upb_ps = $up_skew"
echo "pfd_dn_after_dnb_ps = $dn_skew"
echo "pfd_supply_ua = $supply_ua"
echo "pfd_reset_max_ps = $reset_max"
echo "pfd_reset_min_ps = $reset_min"
echo "pfd_window_errors = $errors"

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc

.end
