* Amplitude path after enable
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}
xbias vdd 0 ldo_en vref iref_cp iref_vco iref_cml iref_buf iref_det vref_bias
vldo ldo_en 0 {vdd}

* receivers of the other bias outputs (estimated, NMOS diodes)
xlcp iref_cp iref_cp 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ pump input diode
xlcml iref_cml iref_cml 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the divider bias
xlbuf iref_buf iref_buf 0 0 sg13_lv_nmos w=8u l=2u ng=4 $ 50 uA, as the buffer bias

* oscillator in band 9 at full-scale tail
xvco vdd_vco 0 tankp tankn vctrl b3 b2 b1 b0 t5 t4 t3 t2 t1 t0 iref_vco vco_core
xcoil tankp tankn vdd_vco 0 coil
vctl vctrl 0 0.6
vb3 b3 0 {vdd}
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 {vdd}
.param code=63
vt5 t5 0 {vdd*floor(code/32)}
vt4 t4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vt3 t3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vt2 t2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vt1 t1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vt0 t0 0 {vdd*(code-2*floor(code/2))}

* enable 50 ns after the code is written
vde de_src 0 pulse(0 {vdd} 50n 50p 50p 1u 2u)
rde de_src det_en 500
xdet vdd_vco 0 tankp tankn vdd_vco det_en iref_det det rep peak_detector
xampref vdd 0 det_en rep vref a3 a2 a1 a0 refp refn amp_reference

* amplitude code 11 written at 1 ns, while the path is disabled
va3 a3_src 0 pwl(0 0 1n 0 1.05n {vdd})
rva3 a3_src a3 500
va2 a2 0 0
va1 a1_src 0 pwl(0 0 1n 0 1.05n {vdd})
rva1 a1_src a1 500
va0 a0_src 0 pwl(0 0 1n 0 1.05n {vdd})
rva0 a0_src a0 500

* comparator clock, 100 MHz through 50 Ohm
vclk clk_src 0 pulse(0 {vdd} 2n 50p 50p 4.95n 10n)
rclk clk_src clk 50
xcmp vdd 0 clk det_en det rep refp refn cmp_out comparator
* estimated divider load on the tank
cl1 tankp 0 25f
cl2 tankn 0 25f

* kick the tank out of balance
.ic v(tankp)=1.0 v(tankn)=0.9
.options method=trap reltol=2e-3 vntol=1e-5 abstol=1e-10
.control
pre_set num_threads=1
save v(tankp) v(tankn) v(det) v(rep) v(refp) v(refn) v(cmp_out) v(clk) v(det_en)
tran 3p 130n 0 3p

* levels 60-80 ns after enable, when the logic has compared
let dr = v(det)-v(rep)
let rr = v(refp)-v(refn)
meas tran dr_avg avg dr from=110n to=130n
meas tran rr_avg avg rr from=110n to=130n
meas tran det_avg avg v(det) from=110n to=130n
meas tran rep_avg avg v(rep) from=110n to=130n
meas tran cmp_end find v(cmp_out) at=129n
meas tran den find v(det_en) at=129n
echo "det_minus_rep = $&dr_avg"
echo "refp_minus_refn = $&rr_avg"
echo "det_v = $&det_avg"
echo "rep_v = $&rep_avg"
echo "cmp_end = $&cmp_end"
echo "det_en_v = $&den"
.endc
.end
