* Amplitude reference
.subckt amp_reference vdd vss en rep rep_l vref code3 code2 code1 code0 refp refn

* Hold vref across rm
* The pair is degenerated so that its gain, not its current, sets the loop crossover, and the
* small gate capacitance on pgate then allows a fast loop without slewing for tens of ns.
xin_fb load_d src_node src_fb vss sg13_lv_nmos w=4u l=1u ng=1       $ 4 um2 for about 2 mV offset
xin_ref pgate vref src_ref vss sg13_lv_nmos w=4u l=1u ng=1          $ as xin_fb
* The loads' and tails' current mismatch reaches the input divided by the pair's
* transconductance, and at 51 kOhm it was the largest part of the trip spread. Half the
* degeneration gives 1.7 times the transconductance, and xslow with a larger xkick adds as much
* capacitance on pgate, so the crossover and the kick on enable stay where they were.
xdeg src_fb src_ref vss rppd w=0.5u l=50u b=0                       $ 25.5 kOhm
xtail_fb src_fb sink_gate tail_fb vss sg13_lv_nmos w=4u l=1u ng=1   $ 10 uA from the return mirror, so the loads run at the pass device's density
xtail_ref src_ref sink_gate tail_ref vss sg13_lv_nmos w=4u l=1u ng=1 $ as xtail_fb
xtail_fb_deg tail_fb vss vss rppd w=1u l=19.4u b=0                 $ 5 kOhm, keeps the tail impedance well above xdeg
xtail_ref_deg tail_ref vss vss rppd w=1u l=19.4u b=0               $ as xtail_fb_deg
xstart_fb src_fb vref start vss sg13_lv_nmos w=0.5u l=2u ng=1       $ about 1 uA from vref, so the amplifier works before the return mirror is biased
xstart_ref src_ref vref start vss sg13_lv_nmos w=0.5u l=2u ng=1     $ as xstart_fb
xstart_en start en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xload_d load_d load_d vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1         $ short, so the mirror pole stays above 300 MHz
xload_o pgate load_d vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1          $ as xload_d

* Enable
* While en is low, pgate is held at vdd and the capacitor on it has no charge. When en rises, en_b
* falls and the capacitor pulls pgate down by about one source-gate voltage, so the loop starts
* near its operating point instead of slewing 0.55 V from vdd.
xen_n en_b en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xen_p en_b en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xoff pgate en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1                $ holds every current source off while en is low
xkick pgate en_b cap_cmim w=14.7u l=14.7u                           $ 325 fF, the gate capacitance on pgate and xslow
xslow pgate vdd cap_cmim w=9.4u l=9.4u                              $ 135 fF
xsink_off sink_gate en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1   $ holds the return mirror off while en is low

* Convert vref to current
* Every PMOS current source on pgate is built from one unit (0.5u by 1u, 0.625 uA), so the DAC
* keeps its ratio to vref over rm at every corner.
xpass src_node pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=16           $ 16 units, 10 uA
xrm src_node vss vss rppd w=0.5u l=117.22u b=0                        $ 60 kOhm, 10 uA from vref

* Return the DAC current to vss
* The DAC current leaves through xsink, not through rep, so the replica in the peak detector keeps
* its own current whatever the ratio of vref over rppd to the detector bias.
xcopy_n lift_n pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=8            $ 8 units, 5 uA, a quarter of the DAC
xlift_n lift_n sink_gate vss rppd w=0.5u l=38u b=0                  $ 19 kOhm, puts the drain of xcopy_n near refp like the DAC units
xsink_dg sink_gate sink_dd vss rppd w=0.5u l=29.3u b=0              $ 15 kOhm, lowers the drain of xsink_d to about that of xsink
xsink_d sink_dd sink_gate sink_d vss sg13_lv_nmos w=2u l=1u ng=1
xsink_d_deg sink_d vss vss rppd w=0.5u l=19.4u b=0                  $ 10 kOhm, cuts the mirror's drain-voltage error by three
xsink foot sink_gate sink_s vss sg13_lv_nmos w=8u l=1u ng=4         $ four times xsink_d
xsink_deg sink_s vss vss rppd w=2u l=19.4u b=0                      $ 2.5 kOhm, a quarter of xsink_d_deg

* Peak DAC
* The base and the binary legs are units on pgate. A leg is steered into refp or past rf, so the
* current through ro and out of foot does not change with the code, and no switch sits in the path
* from refp to the comparator.
xbase refp pgate vdd vdd sg13_lv_pmos w=8.5u l=1u ng=17             $ 17 units
xleg0 leg0 pgate vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1              $ one unit, one step
xon0 refp code0_b leg0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump0 dump code0 leg0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg1 leg1 pgate vdd vdd sg13_lv_pmos w=1u l=1u ng=2                $ two units
xon1 refp code1_b leg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump1 dump code1 leg1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg2 leg2 pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=4                $ four units
xon2 refp code2_b leg2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump2 dump code2 leg2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg3 leg3 pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=8                $ eight units
xon3 refp code3_b leg3 vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ 5 uA at a few tens of mV
xdump3 dump code3 leg3 vdd sg13_lv_pmos w=2u l=0.13u ng=1           $ as xon3
* The trip follows vref over the detector's gain. vref falls by about 0.9 mV/K while the gain
* barely moves with temperature, so with rppd alone the trip sat 4.8% lower at ss than at tt.
* An rsil part in rf and rf_l (3100 against 170 ppm/K) raises the steps by about 200 ppm/K.
* rf and ro are 1.7% above the values that tripped at 102.3% of the target at tt, which centres
* the calibration on the transistor tank.
xrf refp dump_t vss rppd w=0.5u l=28.31u b=0                           $ 14.62 kOhm
xrf_t dump_t dump vss rsil w=0.5u l=78.36u b=0                         $ 1.10 kOhm, 7% of the step
xro dump foot vss rppd w=2u l=6.47u b=0                              $ 875 Ohm, carries all 32 units and sets the base between whole units

* Valley DAC
* refn sits below rep_l by the current through rf_l. A fixed sink of 32 units pulls refn, and the
* legs not steered into foot_l make up the rest at refn, so rf_l carries 17 units plus the code
* while foot_l, like foot, passes only mismatch to the detector.
xbase_l foot_l pgate vdd vdd sg13_lv_pmos w=8.5u l=1u ng=17         $ 17 units
xleg0_l leg0_l pgate vdd vdd sg13_lv_pmos w=0.5u l=1u ng=1          $ one unit, one step
xon0_l foot_l code0_b leg0_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump0_l refn code0 leg0_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg1_l leg1_l pgate vdd vdd sg13_lv_pmos w=1u l=1u ng=2            $ two units
xon1_l foot_l code1_b leg1_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump1_l refn code1 leg1_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg2_l leg2_l pgate vdd vdd sg13_lv_pmos w=2u l=1u ng=4            $ four units
xon2_l foot_l code2_b leg2_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdump2_l refn code2 leg2_l vdd sg13_lv_pmos w=1u l=0.13u ng=1
xleg3_l leg3_l pgate vdd vdd sg13_lv_pmos w=4u l=1u ng=8            $ eight units
xon3_l foot_l code3_b leg3_l vdd sg13_lv_pmos w=2u l=0.13u ng=1     $ as xon3
xdump3_l refn code3 leg3_l vdd sg13_lv_pmos w=2u l=0.13u ng=1       $ as xon3
xrf_l foot_l refn_t vss rppd w=0.5u l=28.31u b=0                     $ as xrf
xrf_lt refn_t refn vss rsil w=0.5u l=78.36u b=0                         $ as xrf_t
xcas_l refn rep_l sink_ld vss sg13_lv_nmos w=8u l=0.5u ng=4        $ holds the drain of xsink_l at that of xsink_dl at every code
xsink_l sink_ld gate_l sink_ls vss sg13_lv_nmos w=8u l=1u ng=4     $ 32 units, twice xsink_dl
xsink_l_deg sink_ls vss vss rppd w=2u l=58.2u b=0                   $ 7.5 kOhm, as xsink_dl_deg

* Mirror for the valley sink
* The sink current sets the step of refn, so the mirror is cascoded and both drains sit at rep_l
* less one cascode gate-source voltage.
* The mismatch of this mirror scales Vn and also flows into rep_l through xlink_l, and it was
* the second largest part of the trip spread. 16 units and 0.15 V across the degeneration
* cut it by about two, and the doubled current keeps the enable as fast.
xcopy_l gate_l pgate vdd vdd sg13_lv_pmos w=8u l=1u ng=16           $ 16 units, 10 uA
xcas_dl gate_l rep_l sink_dl vss sg13_lv_nmos w=4u l=0.5u ng=2      $ half of xcas_l
xsink_dl sink_dl gate_l sink_dls vss sg13_lv_nmos w=4u l=1u ng=2
xsink_dl_deg sink_dls vss vss rppd w=1u l=58.2u b=0                 $ 15 kOhm, 0.15 V
xoff_l gate_l en_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1         $ holds the valley sink off while en is low

* Code inverters
xinv0_n code0_b code0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv0_p code0_b code0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv1_n code1_b code1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv1_p code1_b code1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv2_n code2_b code2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv2_p code2_b code2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xinv3_n code3_b code3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xinv3_p code3_b code3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* Outputs
xlink foot rep vss rppd w=2u l=1u b=0                               $ 170 Ohm, carries only the mismatch of xsink
xlink_l foot_l rep_l vss rppd w=2u l=1u b=0                         $ as xlink
* The comparator kicks det, val, refp and refn alike at every decision, and det and val hold
* 100 fF each. refp and refn get 100 fF each to their feet, which adds nothing to their lag
* because the feet move with them.
xcref refp foot cap_cmim w=8.2u l=8.2u                              $ 100 fF
xcrefn refn foot_l cap_cmim w=8.2u l=8.2u                           $ 100 fF
* rep and rep_l still fall by 2-3 mV/ns at the first decision, and rep_l - rep settles from above.
* refp gets a little extra lag behind rep to make up for it in refp - refn.
xclag refp vss cap_cmim w=2.7u l=2.7u                               $ 11 fF

* Wiring
cw_refp refp vss 4f     $ wiring, refp to comparator
cw_refn refn vss 4f     $ wiring, refn to comparator
cw_foot_l foot_l vss 2f $ wiring
cw_pgate pgate vss 2f   $ wiring
.ends
