* Divider chain and release flop timing in one band
.include @HEADER@
.include @NETLIST@
.include @PART@

.options method=trap

* Skip gmin stepping
* It fails on this deck every time and spends about 8 s before source stepping converges.
.options gminsteps=0

* supplies
vdd vdd 0 {vdd}
vvco vdd_vco 0 {vdd_vco}

* Reference through 50 Ohm with 100 ps edges, 200 MHz from the releasing edge on
* One early edge sets the release flop while div_rst is high. The releasing edge follows once the
* tank and the free-running CML divider and converter have started, sooner than a whole period.
vref ref_source 0 pwl(@REFERENCE@)
rref ref_source ref_in 50

* Release the chain between the two edges, through 500 Ohm as by the logic
vdivrst drive_div_rst 0 pwl(0 {vdd} @RELEASE@ {vdd} @RELEASE_END@ 0)
rdivrst drive_div_rst div_rst 500

* core and coil, bias, reference buffer, release flop, PFD, whole divider chain and output buffer
xip vdd 0 vdd_vco ref_in vctrl div_rst band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0
+ det_en ldo_en out_sel1 out_sel0 clk_outp clk_outn chain_part

* converter clock input
cload_p clk_outp 0 150f
cload_n clk_outn 0 150f

* detector off, bias on and /2 output, as after release
vdet drive_det 0 0
rdet drive_det det_en 500
vldo drive_ldo 0 {vdd}
rldo drive_ldo ldo_en 500
vsel1 drive_sel1 0 0
rsel1 drive_sel1 out_sel1 500
vsel0 drive_sel0 0 0
rsel0 drive_sel0 out_sel0 500

* band and tail
.param band = @BAND@
.param code = @TAIL@
vband3 drive_band3 0 {vdd*floor(band/8)}
vband2 drive_band2 0 {vdd*(floor(band/4) - 2*floor(band/8))}
vband1 drive_band1 0 {vdd*(floor(band/2) - 2*floor(band/4))}
vband0 drive_band0 0 {vdd*(band - 2*floor(band/2))}
rband3 drive_band3 band3 500
rband2 drive_band2 band2 500
rband1 drive_band1 band1 500
rband0 drive_band0 band0 500
vtail5 drive_tail5 0 {vdd*floor(code/32)}
vtail4 drive_tail4 0 {vdd*(floor(code/16) - 2*floor(code/32))}
vtail3 drive_tail3 0 {vdd*(floor(code/8) - 2*floor(code/16))}
vtail2 drive_tail2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
vtail1 drive_tail1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
vtail0 drive_tail0 0 {vdd*(code - 2*floor(code/2))}
rtail5 drive_tail5 tail5 500
rtail4 drive_tail4 tail4 500
rtail3 drive_tail3 tail3 500
rtail2 drive_tail2 tail2 500
rtail1 drive_tail1 tail1 500
rtail0 drive_tail0 tail0 500

* Hold vctrl where the fit puts 6.4 GHz
vctl vctrl 0 @VCTRL@

* kick the tank out of balance
.ic v(xip.tankp)=1.0 v(xip.tankn)=0.9

.control
save v(xip.vref) v(xip.tankp) v(xip.tankn) v(xip.div2p) v(xip.div2n) v(xip.div2) v(xip.div4) v(xip.fb)
+ v(xip.ref) v(xip.chain_rst)
tran @STEP@ @STOP@ 0 @STEP@
let vref_op = v(xip.vref)[0]
echo "vref_v = $&vref_op"
let tank = v(xip.tankp) - v(xip.tankn)
let div2_cml = v(xip.div2p) - v(xip.div2n)
set wr_singlescale
wrdata chain_edges.txt tank div2_cml v(xip.div2) v(xip.div4) v(xip.fb) v(xip.ref) v(xip.chain_rst)
.endc

.end
