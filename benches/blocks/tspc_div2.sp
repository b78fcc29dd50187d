TSPC divider chain

.param fclk=3.7g
.param tedge=40p

* supply the bench
vdd vdd 0 {vdd}
vss vss 0 0

* drive the clock as the CML-to-CMOS converter would, through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 0.2n {tedge} {tedge} {0.5/fclk-tedge} {1/fclk})
rclk clk_src clk 50

* divide by 2 and 4, with the first CMOS divider as the next load
xdiv2 vdd vss clk q2 qb2 tspc_div2
xdiv4 vdd vss q2 q4 qb4 tspc_div2
xdiv8 vdd vss q4 vss q8 qb8 cmos_div2

* load with the output buffer /4 and /8 inputs, estimated until that block exists
cq2  q2  vss 10f
cqb2 qb2 vss 10f
cq4  q4  vss 10f
cqb4 qb4 vss 10f
cq8  q8  vss 5f

.options method=trap

.control
let vh = 0.5*@vdd[dc]
set vh = $&vh
set errors_3g3 = 0
set errors_3g7 = 0
set highest = 0

* Count edges over 64 input cycles after 16 cycles of settling.
foreach freq 2000 3300 3700 4200 4700 5200
  let fhz = $freq*1e6
  alterparam fclk = $&fhz
  reset
  echo "running the TSPC chain at $freq MHz"
  let period = 1/fhz
  let tstop = 0.2e-9 + 80*period
  let tmax = period/50
  set tmax = $&tmax
  set tstop = $&tstop
  let tfrom = 0.2e-9 + 16*period
  set tfrom = $&tfrom
  set period = $&period
  tran $tmax $tstop 0 $tmax
  let n = length(time)
  let m = n - 1
  let m2 = n - 2
  let inside = (time ge $tfrom) and (time lt $tstop)
  let window = inside[1,$&m]
  let high2 = v(q2) gt $vh
  let rise2 = ((high2[1,$&m] - high2[0,$&m2]) gt 0.5) * window
  let count2 = mean(rise2)*length(rise2)
  let high4 = v(q4) gt $vh
  let rise4 = ((high4[1,$&m] - high4[0,$&m2]) gt 0.5) * window
  let count4 = mean(rise4)*length(rise4)
  let errors = abs(count2 - 32) + abs(count4 - 16)
  echo "tspc_{$freq}mhz_count_div2 = $&count2"
  echo "tspc_{$freq}mhz_count_div4 = $&count4"
  if errors = 0
    set highest = $freq
  end
  if $freq = 3300
    set errors_3g3 = $&errors
  end
  if $freq = 3700
    set errors_3g7 = $&errors

    * measure delays, duty cycle and skew at 3.7 GHz
    meas tran q2_rise when v(q2)=$vh rise=1 td=$tfrom
    let before = q2_rise - 0.75*$period
    meas tran clk_a when v(clk)=$vh rise=1 td=$&before
    meas tran q2_fall when v(q2)=$vh fall=1 td=q2_rise
    let before = q2_fall - 0.75*$period
    meas tran clk_b when v(clk)=$vh rise=1 td=$&before
    meas tran qb2_fall when v(qb2)=$vh fall=1 td=clk_a
    meas tran q2_next when v(q2)=$vh rise=1 td=q2_fall
    meas tran q4_rise when v(q4)=$vh rise=1 td=$tfrom
    let before = q4_rise - 0.75*$period*2
    meas tran q2_a when v(q2)=$vh rise=1 td=$&before
    let cq_rise = (q2_rise - clk_a)*1e12
    let cq_fall = (q2_fall - clk_b)*1e12
    let skew = (qb2_fall - q2_rise)*1e12
    let duty = 100*(q2_fall - q2_rise)/(q2_next - q2_rise)
    let cq4 = (q4_rise - q2_a)*1e12
    echo "tspc_clk_to_q_rise_ps = $&cq_rise"
    echo "tspc_clk_to_q_fall_ps = $&cq_fall"
    echo "tspc_qb_after_q_ps = $&skew"
    echo "tspc_duty_pct = $&duty"
    echo "tspc_second_clk_to_q_rise_ps = $&cq4"
    meas tran supply_avg avg i(vdd) from=$tfrom to=$tstop
    let supply_ua = -supply_avg*1e6
    echo "tspc_chain_supply_ua = $&supply_ua"
  end
end
echo "tspc_errors_3g3 = $errors_3g3"
echo "tspc_errors_3g7 = $errors_3g7"
echo "tspc_highest_mhz = $highest"
.endc

.end
