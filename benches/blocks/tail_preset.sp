* Tail code for the preset amplitude

.options method=trap

* core and coil
xcore ct 0 outp outn vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 iref_vco vco_core
xcoil outp outn ct 0 coil
vct ct 0 {vdd_vco}

* bias block, enabled from the start
vdd vdd 0 {vdd}
ven en 0 {vdd}
xbias vdd 0 en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias

* receivers of the other bias outputs (estimated, NMOS diodes)
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the divider bias
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the buffer bias
xldet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=2u $ 10 uA, as the detector bias

* estimated load of the divider coupling capacitor and the detector follower gate
cloadp outp 0 20f
cloadn outn 0 20f

* control voltage at mid window
vctl vctrl 0 0.6

* band bits from the band code
.param band = 9
vband3 drive_band3 0 {vdd*floor(band/8)}
vband2 drive_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive_band0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive_band3 band3 1k
rband2 drive_band2 band2 1k
rband1 drive_band1 band1 1k
rband0 drive_band0 band0 1k

* tail bits from the tail code
.param code = 24
vtail5 drive_tail5 0 {vdd*floor(code/32)}
vtail4 drive_tail4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtail3 drive_tail3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtail2 drive_tail2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtail1 drive_tail1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtail0 drive_tail0 0 {vdd*(code - 2*floor(code/2))}
rtail5 drive_tail5 tail5 1k
rtail4 drive_tail4 tail4 1k
rtail3 drive_tail3 tail3 1k
rtail2 drive_tail2 tail2 1k
rtail1 drive_tail1 tail1 1k
rtail0 drive_tail0 tail0 1k

* kick the tank out of balance
.ic v(outp)=1.0 v(outn)=0.9

.control
pre_set num_threads=1
save v(outp) v(outn) i(vct)

* settle for 20 ns, then average 40 cycles
let target = 0.8
let cycles = 40
let tsettle = 20e-9
compose codes values 16 20 21 22 23 24 25 26 28 32
let amps = 0*codes
let freqs = 0*codes
let best = 0

* sweep the tail codes in the preset band, finely around the target
let n = 0
while n < length(codes)
  let c = codes[n]
  alterparam code = $&c
  reset
  tran 2.5p 30n 0 2.5p
  rusage trantime
  let vd = v(outp) - v(outn)

  * average the positive and negative peak of each cycle
  let sum_high = 0
  let sum_low = 0
  let k = 1
  while k <= cycles
    let kn = k + 1
    meas tran tcross when vd=0 rise=$&k td=$&tsettle
    meas tran tnext when vd=0 rise=$&kn td=$&tsettle
    meas tran peak_high max vd from=$&tcross to=$&tnext
    meas tran peak_low min vd from=$&tcross to=$&tnext
    let sum_high = sum_high + peak_high
    let sum_low = sum_low + peak_low
    if k = cycles/2
      let half_amp = (sum_high - sum_low)/cycles
    end
    let k = k + 1
  end
  let kl = cycles + 1
  meas tran tfirst when vd=0 rise=1 td=$&tsettle
  meas tran tlast when vd=0 rise=$&kl td=$&tsettle
  meas tran isupply avg i(vct) from=$&tfirst to=$&tlast
  let amps[n] = (sum_high - sum_low)/(2*cycles)
  let freqs[n] = cycles/(tlast - tfirst)/1e9
  let itail = -1000*isupply

  * compare the last 20 cycles with the first 20 to show settling
  let drift = 100*(2*amps[n] - 2*half_amp)/half_amp
  let a = amps[n]
  let f = freqs[n]
  echo "amp_v_code$&c = $&a"
  echo "freq_ghz_code$&c = $&f"
  echo "itail_ma_code$&c = $&itail"
  echo "drift_pct_code$&c = $&drift"
  if abs(amps[n] - target) < abs(amps[best] - target)
    let best = n
  end
  destroy all
  let n = n + 1
end

* report the code nearest the target
let c = codes[best]
let a = amps[best]
let f = freqs[best]
echo "preset_code = $&c"
echo "preset_amp_v = $&a"
echo "preset_freq_ghz = $&f"

* neighbouring bands at the preset code
alterparam code = $&c
foreach side 8 10
  alterparam band = $side
  reset
  tran 2.5p 30n 0 2.5p
  rusage trantime
  let vd = v(outp) - v(outn)
  let kl = cycles + 1
  meas tran tfirst when vd=0 rise=1 td=$&tsettle
  meas tran tlast when vd=0 rise=$&kl td=$&tsettle
  let f = cycles/(tlast - tfirst)/1e9
  echo "freq_ghz_band$side = $&f"
  destroy all
end
.endc

.end
