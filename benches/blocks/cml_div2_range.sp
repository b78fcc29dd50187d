CML divider input sensitivity and frequency range

.param ftank=6.4e9
.param atank=0.8

* supplies
vsup vdd 0 {vdd}

* tank stand-in, differential peak atank around vdd_vco, 25 Ohm a side
vtankp tankp_src 0 sin({vdd_vco} {atank/2} {ftank} 0 0 0)
vtankn tankn_src 0 sin({vdd_vco} {atank/2} {ftank} 0 0 180)
rtankp tankp_src tankp 25
rtankn tankn_src tankn 25

* bias currents
idivref vdd iref_div 50u
ibufref vdd iref_buf 50u

* /2 selected, TSPC taps held still
vsel1 sel1 0 0
vsel0 sel0 0 0
v4 in4 0 0
v4b in4b 0 {vdd}
v8 in8 0 0
v8b in8b 0 {vdd}

* chain with its real loads
xdiv vdd 0 tankp tankn iref_div d2p d2n cml_div2
xconv vdd 0 d2p d2n ck4 ck4b cml_to_cmos
xbuf vdd 0 iref_buf sel1 sel0 d2p d2n in4 in4b in8 in8b clkp clkn output_buffer
cck4 ck4 0 5f
cck4b ck4b 0 5f
cclkp clkp 0 150f
cclkn clkn 0 150f

.options method=trap

.control
* cases: amplitude sweep at 6.4 GHz, the low band edge, then a frequency sweep at 0.5 V
compose amps values 0.8 0.5 0.4 0.3 0.2 0.15 0.1 0.07 0.05 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5 0.5
compose freqs values 6.4e9 6.4e9 6.4e9 6.4e9 6.4e9 6.4e9 6.4e9 6.4e9 6.4e9 5.8e9 7.35e9 8e9 9e9 10e9 11e9 12e9 13e9 14e9
compose groups values 1 1 1 1 1 1 1 1 1 2 3 3 3 3 3 3 3 3
set lowest = 10
set highest = 0
set chain_highest = 0
set failed_chain = 0
set low_end_ok = 0
set failed_amp = 0
set failed_freq = 0
let k = 0

while k < length(amps)
  let a = amps[k]
  let f = freqs[k]
  let g = groups[k]
  set skip = 0
  if g = 1
    set skip = $failed_amp
  end
  if g = 3
    set skip = $failed_freq
  end

  * run 20 settling and 16 counted output periods
  if $skip = 0
    alterparam atank = $&a
    alterparam ftank = $&f
    reset
    let per = 1 / f
    let tstop = 56 * per
    let tmax = per / 60
    tran 1p $&tstop 0 $&tmax
    define edgecount(sig, lo, hi) mean((sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] ge lo) * (time[1,length(sig)-1] lt hi)) * (length(sig)-1)
    define firstrise(sig, lo) vecmin(time[1,length(sig)-1] + 1 - (sig[1,length(sig)-1] gt 0) * (sig[0,length(sig)-2] le 0) * (time[1,length(sig)-1] ge lo))
    let tank = v(tankp) - v(tankn)
    let div = v(d2p) - v(d2n)
    let conv = v(ck4) - v(vdd) / 2
    let buf = v(clkp) - v(clkn)
    let t0 = 20 * const.per
    let a_tank = firstrise(tank, t0) - const.per / 2
    let a_div = firstrise(div, t0) - const.per
    let a_conv = firstrise(conv, t0) - const.per
    let a_buf = firstrise(buf, t0) - const.per
    let n_tank = edgecount(tank, a_tank, a_tank + 32 * const.per)
    let n_div = edgecount(div, a_div, a_div + 32 * const.per)
    let n_conv = edgecount(conv, a_conv, a_conv + 32 * const.per)
    let n_buf = edgecount(buf, a_buf, a_buf + 32 * const.per)
    let ok = (n_tank eq 32) * (n_div eq 16)
    let chain_ok = ok * (n_conv eq 16) * (n_buf eq 16)
    set okflag = $&ok
    set chainflag = $&chain_ok
    echo "progress: $&const.a V at $&const.f Hz, edges tank $&n_tank divider $&n_div converter $&n_conv buffer $&n_buf"
    destroy all

    * keep the running result of each sweep
    if g = 1
      if $okflag = 0
        set failed_amp = 1
      else
        set lowest = $&a
      end
    end
    if g = 2
      set low_end_ok = $chainflag
    end
    if g = 3
      let ghz = f / 1e9
      if $okflag = 0
        set failed_freq = 1
      else
        set highest = $&ghz
      end
      if $chainflag = 0
        set failed_chain = 1
      end
      if $failed_chain = 0
        set chain_highest = $&ghz
      end
    end
  end
  let k = k + 1
end

echo "div_min_amp_v = $lowest"
echo "div_low_end_ok = $low_end_ok"
echo "div_max_ghz = $highest"
echo "chain_max_ghz = $chain_highest"
.endc

.end
