Reference buffer and clk_logic divider

.param fref=200meg
.param tedge=100p

* supply the buffer on its own, for its current
vdd    vdd    0 {vdd}
vddbuf vddbuf 0 {vdd}
vss    vss    0 0

* drive ref_in through 50 Ohm, and fb in phase from a second source
vref ref_src 0 pulse(0 {vdd} 1n {tedge} {tedge} {0.5/fref-tedge} {1/fref})
rref ref_src ref_in 50
vfb  fb_src  0 pulse(0 {vdd} 1n 60p 60p {0.5/fref-60p} {1/fref})
rfb  fb_src  fb 50

xbuf   vddbuf vss ref_in ref ref_buffer
xpfd   vdd vss ref fb up upb dn dnb win_bad pfd
xlogic vdd vss ref vss clk_logic clk_logicb cmos_div2

* load with pump switch gates and logic inputs, estimated
cup   up  vss 10f
cupb  upb vss 10f
cdn   dn  vss 10f
cdnb  dnb vss 10f
cbad  win_bad vss 5f
clog  clk_logic  vss 10f
clogb clk_logicb vss 2f

.options method=trap

.control
let vh = 0.5*@vdd[dc]
set vh = $&vh
let v20 = 0.2*@vdd[dc]
set v20 = $&v20
let v80 = 0.8*@vdd[dc]
set v80 = $&v80
set errors = 0

* Check 16 reference cycles at each end of the range after 4 cycles of settling.
foreach freq 195 205
  let fhz = $freq*1e6
  alterparam fref = $&fhz
  reset
  echo "running the reference path at $freq MHz"
  let period = 1/fhz
  let tfrom = 1e-9 + 4*period
  let tstop = tfrom + 16*period
  set tstop = $&tstop
  set tfrom = $&tfrom
  set period = $&period
  tran 10p $tstop 0 10p
  let n = length(time)
  let m = n - 1
  let m2 = n - 2
  let inside = (time ge $tfrom) and (time lt $tstop)
  let window = inside[1,$&m]
  let high = v(clk_logic) gt $vh
  let rises = ((high[1,$&m] - high[0,$&m2]) gt 0.5) * window
  let count = mean(rises)*length(rises)
  let total = $errors + abs(count - 8)
  set errors = $&total
  echo "ref_{$freq}mhz_clk_logic_count = $&count"

  meas tran in_rise when v(ref_in)=$vh rise=1 td=$tfrom
  meas tran out_rise when v(ref)=$vh rise=1 td=$tfrom
  meas tran in_fall when v(ref_in)=$vh fall=1 td=$tfrom
  meas tran out_fall when v(ref)=$vh fall=1 td=$tfrom
  meas tran out_next when v(ref)=$vh rise=1 td=out_fall
  meas tran edge_a when v(ref)=$v20 rise=1 td=$tfrom
  meas tran edge_b when v(ref)=$v80 rise=1 td=$tfrom
  meas tran logic_rise when v(clk_logic)=$vh rise=1 td=$tfrom
  let before = logic_rise - 0.5*$period
  meas tran logic_edge when v(ref)=$vh rise=1 td=$&before
  let delay_rise = (out_rise - in_rise)*1e12
  let delay_fall = (out_fall - in_fall)*1e12
  let duty = 100*(out_fall - out_rise)/(out_next - out_rise)
  let edge = (edge_b - edge_a)*1e12
  let logic_delay = (logic_rise - logic_edge)*1e12
  echo "ref_{$freq}mhz_delay_rise_ps = $&delay_rise"
  echo "ref_{$freq}mhz_delay_fall_ps = $&delay_fall"
  echo "ref_{$freq}mhz_duty_pct = $&duty"
  echo "ref_{$freq}mhz_edge_20_80_ps = $&edge"
  echo "ref_{$freq}mhz_ref_to_clk_logic_ps = $&logic_delay"
  meas tran supply_avg avg i(vddbuf) from=$tfrom to=$tstop
  let supply_ua = -supply_avg*1e6
  echo "ref_{$freq}mhz_buffer_supply_ua = $&supply_ua"
end
echo "ref_clk_logic_errors = $errors"
.endc

.end
