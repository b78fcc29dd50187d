* VCO tuning bench at the calibrated tail code

.options method=trap

* core and coil
xcore ct 0 outp outn vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 iref_vco vco_core
xcoil outp outn ct 0 coil

* oscillator supply
vct ct 0 {vdd_vco}

* bias block, enabled from the start
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias

* receivers of the bias outputs that no block here takes (estimated, NMOS diodes)
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the buffer bias

* the tank's loads as the top level wires them
* The detector is off after calibration, with its coupling capacitors still on the tank.
vdet_en det_en 0 0
xdet ct 0 outp outn ct det_en iref_det det rep val rep_l peak_detector
xdiv2 vdd 0 outp outn iref_cml div2p div2n cml_div2
xconv vdd 0 div2p div2n div2 div2b cml_to_cmos
cdiv2 div2 0 40f $ the first TSPC stage, the retime flop and their wiring
cw_div2 div2p 0 8f
cw_div2n div2n 0 8f
cw_det det 0 3f
cw_rep rep 0 3f
cw_val val 0 3f
cw_rep_l rep_l 0 3f

* band and tail bits from the codes
.param band = 0
.param tail = 63
vband3 drive_band3 0 {vdd*floor(band/8)}
vband2 drive_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive_band0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive_band3 band3 1k
rband2 drive_band2 band2 1k
rband1 drive_band1 band1 1k
rband0 drive_band0 band0 1k
vtail5 drive_tail5 0 {vdd*floor(tail/32)}
vtail4 drive_tail4 0 {vdd*(floor(tail/16) - 2*floor(tail/32))}
vtail3 drive_tail3 0 {vdd*(floor(tail/8) - 2*floor(tail/16))}
vtail2 drive_tail2 0 {vdd*(floor(tail/4) - 2*floor(tail/8))}
vtail1 drive_tail1 0 {vdd*(floor(tail/2) - 2*floor(tail/4))}
vtail0 drive_tail0 0 {vdd*(tail - 2*floor(tail/2))}
rtail5 drive_tail5 tail5 1k
rtail4 drive_tail4 tail4 1k
rtail3 drive_tail3 tail3 1k
rtail2 drive_tail2 tail2 1k
rtail1 drive_tail1 tail1 1k
rtail0 drive_tail0 tail0 1k

* which targets and bands to run
* The bench runs the reset target, amplitude code 11; with highest = 1 it also runs code 15, the
* highest, and with lowest = 1 code 0, the lowest. only_band = N runs band N alone, for a sweep
* split over several runs.
.param highest = 0
.param lowest = 0
.param only_band = -1
vsel_highest sel_highest 0 {highest}
vsel_lowest sel_lowest 0 {lowest}
rsel_lowest sel_lowest 0 1meg
vsel_band sel_band 0 {only_band}
rsel_highest sel_highest 0 1meg
rsel_band sel_band 0 1meg

* control voltage
* Calibration ends, and the band search and lock begin, with vctrl at 0.6 V. Each run holds 0.6 V
* for 11 ns, since the tank, the divider's input and the converter's bias take about 9 ns to settle
* from the start, and reads the amplitude over the last nanosecond. Then it steps to 0.35 V and to
* 0.85 V: a 100 ps ramp, 0.4 ns to settle and a 1.5 ns window, seven periods down to 5.5 GHz.
vctl vctrl 0 pwl(0 0.6 11n 0.6 11.1n 0.35 13n 0.35 13.1n 0.85 15n 0.85)

* start the tank near the target swing, differential peak kick
.ic v(outp)={vdd_vco+0.05} v(outn)={vdd_vco-0.05}

.control
set table = vco_tuning.txt
echo "# target_code band tail_code amp_v vctrl_v freq_ghz" > $table
save v(outp) v(outn)
let sel_highest = @vsel_highest[dc]
let sel_band = @vsel_band[dc]
if sel_band < -0.5
  set first = 0
  set last = 15
else
  set first = "$&sel_band"
  set last = "$&sel_band"
end
let sel_lowest = @vsel_lowest[dc]
set targets = ( 11 )
if sel_highest > 0.5
  set targets = ( $targets 15 )
end
if sel_lowest > 0.5
  set targets = ( $targets 0 )
end

* Each band's search starts at the previous band's code, which it keeps or passes by one in most
* bands, and the first band's at about its code at slow and cold.
foreach target $targets
  let amp_target = 0.5 + $target*0.4/15
  set amp_t = "$&amp_target"
  let guess = 15 + $first
  if $target = 15
    let guess = 20 + $first
  end
  if $target = 0
    let guess = 2
  end
  set code = "$&guess"
  let band_v = $first
  while band_v <= $last
    set code_band = "$&band_v"
    alterparam band = $code_band

    * least tail code whose amplitude at 0.6 V reaches the target
    * Every run reads the amplitude and all three frequencies, so the run at the calibrated code
    * needs no repeat. The latest run to reach the target is always at the calibrated code.
    set below = -1
    set above = 64
    set found = 0
    while $found = 0
      alterparam tail = $code
      reset
      tran 2.5p 15n 0 2.5p
      let vd = v(outp) - v(outn)
      meas tran vhigh max vd from=10n to=11n
      meas tran vlow min vd from=10n to=11n
      let amp = (vhigh - vlow)/2
      meas tran t06a when vd=0 rise=1 td=8.5n
      meas tran t06b when vd=0 rise=11 td=8.5n
      meas tran t035a when vd=0 rise=1 td=11.5n
      meas tran t035b when vd=0 rise=8 td=11.5n
      meas tran t085a when vd=0 rise=1 td=13.5n
      meas tran t085b when vd=0 rise=8 td=13.5n
      let f06 = 10/(t06b - t06a)/1e9
      let f035 = 7/(t035b - t035a)/1e9
      let f085 = 7/(t085b - t085a)/1e9
      echo "search: target $target band $code_band tail $code amp $&amp f $&f035 $&f06 $&f085"
      if amp >= $amp_t
        set above = $code
        set row_amp = "$&amp"
        set row_f035 = "$&f035"
        set row_f06 = "$&f06"
        set row_f085 = "$&f085"
        let next = $code - 1
      else
        set below = $code
        let next = $code + 1
      end
      let gap = $above - $below
      set next_code = "$&next"
      if gap = 1
        set found = 1
      end
      destroy all
      if $found = 0
        if $next_code < 0
          echo "error: band $code_band reaches the target at tail code 0"
          quit
        end
        if $next_code > 63
          echo "error: band $code_band does not reach the target at full scale"
          quit
        end
        set code = $next_code
      end
    end

    * the calibrated code's readings
    if $above = 64
      echo "error: band $code_band does not reach the target at full scale"
      quit
    end
    set code = $above
    echo "$target $code_band $code $row_amp 0.35 $row_f035" >> $table
    echo "$target $code_band $code $row_amp 0.6 $row_f06" >> $table
    echo "$target $code_band $code $row_amp 0.85 $row_f085" >> $table
    echo "target $target band $code_band: tail code $code, amplitude $row_amp V"
    let band_v = band_v + 1
  end
end

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc

.end
