* VCO tuning bench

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

* receivers of the other bias outputs (estimated, NMOS diodes)
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the divider bias
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the buffer bias
xldet iref_det iref_det 0 0 sg13_lv_nmos w=2u l=2u $ 10 uA, as the detector bias

* estimated load of the divider coupling capacitor and the detector follower gate
cloadp outp 0 20f
cloadn outn 0 20f

* band bits from the band code
.param band = 0
vband3 drive_band3 0 {vdd*floor(band/8)}
vband2 drive_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive_band0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive_band3 band3 1k
rband2 drive_band2 band2 1k
rband1 drive_band1 band1 1k
rband0 drive_band0 band0 1k

* tail bits at full scale
vtail5 drive_tail5 0 {vdd}
vtail4 drive_tail4 0 {vdd}
vtail3 drive_tail3 0 {vdd}
vtail2 drive_tail2 0 {vdd}
vtail1 drive_tail1 0 {vdd}
vtail0 drive_tail0 0 {vdd}
rtail5 drive_tail5 tail5 1k
rtail4 drive_tail4 tail4 1k
rtail3 drive_tail3 tail3 1k
rtail2 drive_tail2 tail2 1k
rtail1 drive_tail1 tail1 1k
rtail0 drive_tail0 tail0 1k

* control voltage staircase
* The oscillator starts once a band and then steps through the seven control voltages, which saves
* six start-ups a band. Each level holds 3.5 ns (5.5 ns for the first): a 100 ps ramp, 0.3 ns to
* settle, then a 3.1 ns window that holds 15 periods down to 5.2 GHz.
vctl vctrl 0 pwl(0 0.35 5.5n 0.35 5.6n 0.433333 9n 0.433333 9.1n 0.516667 12.5n 0.516667
+ 12.6n 0.6 16n 0.6 16.1n 0.683333 19.5n 0.683333 19.6n 0.766667 23n 0.766667 23.1n 0.85 26.5n 0.85)

* kick the tank out of balance
.ic v(outp)=1.0 v(outn)=0.9

.control
set table = vco_tuning.txt
echo "# band vctrl_v freq_ghz amp_v itail_ma" > $table
save v(outp) v(outn) i(vct)

* sweep the bands
let level = vector(7)
let vlevel = 0.35 + level*0.5/6
let tend = 5.5e-9 + level*3.5e-9
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15

  * set the band bits
  alterparam band = $code
  reset

  * run the staircase at 50 or more steps a cycle up to 8 GHz
  tran 2.5p 26.5n 0 2.5p
  let vd = v(outp) - v(outn)

  * measure 15 periods at the end of each level
  let k = 0
  while k < 7
    let tstop = tend[k]
    let tstart = tstop - 3.1e-9
    let vc = vlevel[k]
    meas tran tfirst when vd=0 rise=1 td=$&tstart
    meas tran tlast when vd=0 rise=16 td=$&tstart
    meas tran amp max vd from=$&tstart to=$&tstop
    meas tran isupply avg i(vct) from=$&tstart to=$&tstop
    let freq = 15/(tlast - tfirst)/1e9
    let itail = -1000*isupply
    echo "$code $&vc $&freq $&amp $&itail" >> $table
    let k = k + 1
  end
  echo "band $code done, $&freq GHz at 0.85 V"
  destroy all
end

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc

.end
