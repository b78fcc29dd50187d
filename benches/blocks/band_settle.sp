* Band switch settling at the calibrated code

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

* band 0, every bit cleared
vband3 drive_band3 0 0
vband2 drive_band2 0 0
vband1 drive_band1 0 0
vband0 drive_band0 0 0
rband3 drive_band3 band3 1k
rband2 drive_band2 band2 1k
rband1 drive_band1 band1 1k
rband0 drive_band0 band0 1k

* tail at code 23, near 0.8 V
vtail5 drive_tail5 0 {vdd*0}
rtail5 drive_tail5 tail5 1k
vtail4 drive_tail4 0 {vdd*1}
rtail4 drive_tail4 tail4 1k
vtail3 drive_tail3 0 {vdd*0}
rtail3 drive_tail3 tail3 1k
vtail2 drive_tail2 0 {vdd*1}
rtail2 drive_tail2 tail2 1k
vtail1 drive_tail1 0 {vdd*1}
rtail1 drive_tail1 tail1 1k
vtail0 drive_tail0 0 {vdd*1}
rtail0 drive_tail0 tail0 1k

vctl vctrl 0 0.6

* kick the tank out of balance
.ic v(outp)=1.0 v(outn)=0.9

* Start the switch terminals at vss, where the set bits held them before the band change
.ic v(xcore.b0p)=0 v(xcore.b0n)=0 v(xcore.b1p)=0 v(xcore.b1n)=0
.ic v(xcore.b2p)=0 v(xcore.b2n)=0 v(xcore.b3p)=0 v(xcore.b3n)=0

.control
save v(outp) v(outn) v(xcore.b3p)
tran 5p 1u 0 5p
let vd = v(outp) - v(outn)

* Read frequency, amplitude and the largest bit's terminal after 100, 500 and 950 ns
meas tran first_100 when vd=0 rise=1 from=100n
meas tran last_100 when vd=0 rise=201 from=100n
let freq_100_ghz = 200 / (last_100 - first_100) / 1e9
meas tran high_100 max vd from=100n to=130n
meas tran low_100 min vd from=100n to=130n
let amplitude_100_v = (high_100 - low_100) / 2
meas tran terminal3_100_v avg v(xcore.b3p) from=100n to=130n
print freq_100_ghz amplitude_100_v
meas tran first_500 when vd=0 rise=1 from=500n
meas tran last_500 when vd=0 rise=201 from=500n
let freq_500_ghz = 200 / (last_500 - first_500) / 1e9
meas tran high_500 max vd from=500n to=530n
meas tran low_500 min vd from=500n to=530n
let amplitude_500_v = (high_500 - low_500) / 2
meas tran terminal3_500_v avg v(xcore.b3p) from=500n to=530n
print freq_500_ghz amplitude_500_v
meas tran first_950 when vd=0 rise=1 from=950n
meas tran last_950 when vd=0 rise=201 from=950n
let freq_950_ghz = 200 / (last_950 - first_950) / 1e9
meas tran high_950 max vd from=950n to=980n
meas tran low_950 min vd from=950n to=980n
let amplitude_950_v = (high_950 - low_950) / 2
meas tran terminal3_950_v avg v(xcore.b3p) from=950n to=980n
print freq_950_ghz amplitude_950_v

* Report the CPU time of the run
shell cut -d" " -f4 /proc/self/stat | xargs -I@ cut -d" " -f4 /proc/@/stat | xargs ps -o cputimes -p | tail -1 | xargs echo cpu_s "="
.endc

.end
