CMOS divider rate and reset

.param fclk=0.9g
.param trel=10n
.param tset=100n
.param tedge=50p

* supply the bench
vdd vdd 0 {vdd}
vss vss 0 0

* drive the clock as the TSPC stage would, through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_src clk 50

* div_rst from the logic, released at trel and asserted again at tset
vrst rst_src 0 pwl(0 {vdd} {trel} {vdd} {trel+100p} 0 {tset} 0 {tset+100p} {vdd})
rrst rst_src rst 50

* chain two dividers as in the feedback path
xdiv4 vdd vss clk rst q4 qb4 cmos_div2
xfb   vdd vss q4 rst fb fbb cmos_div2

* load with the PFD fb input and the fb/2 divider, estimated
cfb  fb  vss 10f
cfbb fbb vss 2f
cqb4 qb4 vss 2f

.options method=trap

.control
let vh = 0.5*@vdd[dc]
set vh = $&vh
let vlow = 0.1*@vdd[dc]
set vlow = $&vlow
let vhigh = 0.9*@vdd[dc]
set vhigh = $&vhigh
set errors_0g9 = 0
set highest = 0
set reset_errors = 0

* Count edges over 64 input cycles after releasing reset.
foreach freq 800 900 1200 1600 2000
  let fhz = $freq*1e6
  alterparam fclk = $&fhz
  alterparam trel = 1n
  reset
  echo "running the CMOS dividers at $freq MHz"
  let period = 1/fhz
  let tfrom = 0.2e-9 + 8*period
  let tstop = tfrom + 64*period
  let tmax = period/50
  set tmax = $&tmax
  set tstop = $&tstop
  set tfrom = $&tfrom
  set period = $&period
  tran $tmax $tstop 0 $tmax
  let n = length(time)
  let m = n - 1
  let m2 = n - 2
  let inside = (time ge $tfrom) and (time lt $tstop)
  let window = inside[1,$&m]
  let high4 = v(q4) gt $vh
  let rise4 = ((high4[1,$&m] - high4[0,$&m2]) gt 0.5) * window
  let count4 = mean(rise4)*length(rise4)
  let highfb = v(fb) gt $vh
  let risefb = ((highfb[1,$&m] - highfb[0,$&m2]) gt 0.5) * window
  let countfb = mean(risefb)*length(risefb)
  let errors = abs(count4 - 32) + abs(countfb - 16)
  echo "cmos_{$freq}mhz_count_div2 = $&count4"
  echo "cmos_{$freq}mhz_count_div4 = $&countfb"
  if errors = 0
    set highest = $freq
  end
  if $freq = 900
    set errors_0g9 = $&errors
  end

  * measure delays at the loop rate
  if $freq = 800
    meas tran q_rise when v(q4)=$vh rise=1 td=$tfrom
    let before = q_rise - 0.75*$period
    meas tran clk_a when v(clk)=$vh rise=1 td=$&before
    meas tran q_fall when v(q4)=$vh fall=1 td=q_rise
    let before = q_fall - 0.75*$period
    meas tran clk_b when v(clk)=$vh rise=1 td=$&before
    meas tran q_next when v(q4)=$vh rise=1 td=q_fall
    meas tran fb_rise when v(fb)=$vh rise=1 td=$tfrom
    let before = fb_rise - 1.5*$period
    meas tran q_a when v(q4)=$vh rise=1 td=$&before
    let cq_rise = (q_rise - clk_a)*1e12
    let cq_fall = (q_fall - clk_b)*1e12
    let duty = 100*(q_fall - q_rise)/(q_next - q_rise)
    let cq_fb = (fb_rise - q_a)*1e12
    echo "cmos_clk_to_q_rise_ps = $&cq_rise"
    echo "cmos_clk_to_q_fall_ps = $&cq_fall"
    echo "cmos_duty_pct = $&duty"
    echo "cmos_second_clk_to_q_rise_ps = $&cq_fb"
    meas tran supply_avg avg i(vdd) from=$tfrom to=$tstop
    let supply_ua = -supply_avg*1e6
    echo "cmos_two_dividers_supply_ua = $&supply_ua"
  end
end

* Release reset once in a clock high phase and once in a low phase at 0.8 GHz, then assert it
* again while q is high.
alterparam fclk = 0.8g
foreach phase 25 75
  let trel = 0.2e-9 + (10 + $phase/100)*1.25e-9
  set trel = $&trel
  alterparam trel = $trel
  let tset = $trel + 9*1.25e-9
  set tset = $&tset
  alterparam tset = $tset
  reset
  echo "releasing reset at $phase% of a clock cycle"
  tran 25p 30n 0 25p
  let before = $trel - 0.2e-9
  meas tran q_held find v(q4) at=$&before
  meas tran qb_held find v(qb4) at=$&before
  meas tran fb_held find v(fb) at=$&before
  meas tran released when v(rst)=$vh fall=1
  meas tran clk_first when v(clk)=$vh rise=1 td=released
  meas tran q_first when v(q4)=$vh rise=1 td=released
  meas tran fb_first when v(fb)=$vh rise=1 td=released
  let q_after = (q_first - clk_first)*1e12
  let fb_after = (fb_first - q_first)*1e12
  let bad = (q_held gt $vlow) + (qb_held lt $vhigh) + (fb_held gt $vlow)
  let bad = bad + (q_after lt 0) + (q_after gt 625) + (fb_after lt 0) + (fb_after gt 625)
  meas tran q_set find v(q4) at=$tset
  let later = $tset + 1.25e-9
  meas tran q_cleared find v(q4) at=$&later
  meas tran fb_cleared find v(fb) at=$&later
  let bad = bad + (q_set lt $vhigh) + (q_cleared gt $vlow) + (fb_cleared gt $vlow)
  echo "cmos_reset_{$phase}_q_after_clk_ps = $&q_after"
  echo "cmos_reset_{$phase}_fb_after_q_ps = $&fb_after"
  let total = $reset_errors + bad
  set reset_errors = $&total
end

echo "cmos_errors_0g9 = $errors_0g9"
echo "cmos_highest_mhz = $highest"
echo "cmos_reset_errors = $reset_errors"
.endc

.end
