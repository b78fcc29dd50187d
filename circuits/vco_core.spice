* LC oscillator core

.subckt vco_core ct vss outp outn vctrl band3 band2 band1 band0 tail5 tail4 tail3 tail2 tail1 tail0 iref

* cross-coupled pair
xm1 outp outn tail vss sg13_lv_nmos w=96u l=0.2u ng=48 $ tail node at 0.3 V with 7.6 mA; l=0.13u would need 0.8 V of Vgs
xm2 outn outp tail vss sg13_lv_nmos w=96u l=0.2u ng=48 $ matches xm1

* fixed tank capacitance
xcfix outp outn cap_cmim w=12.94u l=12.94u $ 251 fF, centres the range between slow devices with bcs passives and fast with wcs

* varactor
* Inversion-mode MOS varactor, because sg13_hv_svaricap stops a transient above 50 C.
xvarp vctrl outp vctrl vss sg13_lv_nmos w=34u l=0.3u ng=17 rfmode=1 $ 2.2% band span over 0.35-0.85 V at the calibrated code; longer l loses Q in the rf gate resistance
xvarn vctrl outn vctrl vss sg13_lv_nmos w=34u l=0.3u ng=17 rfmode=1 $ matches xvarp

* switched bank
* A set band bit switches its capacitor pair in, so a higher band code gives a lower frequency.
* Long thin devices hold the switch terminals at vss while the bit is set, after Berny, Niknejad and
* Meyer, "A 1.8-GHz LC VCO With 1.3-GHz Tuning Range and Digital Amplitude Calibration", Section IV.
* With the bit clear the terminals float and self-bias on the swing over a few hundred ns. At full
* scale the amplitude and frequency move while they settle.
* The bands sit about 5% higher at ss with bcs passives and -40 C than at tt, and about 5% lower at
* ff with wcs passives and 125 C. The unit is sized to span both at the calibrated code, while the
* step, which grows against the varactor's span toward the top of the bank, keeps a third of the
* span as overlap at ss and -40 C.
xcb0p outp b0p cap_cmim w=4.39u l=4.39u $ 29 fF, one band step, about 0.67 of the band span at ss and -40 C
xcb0n outn b0n cap_cmim w=4.39u l=4.39u $ matches xcb0p
xsb0 b0p band0 b0n vss sg13_lv_nmos w=6.94u l=0.13u ng=4 $ about 100 Ohm on, scaled with the capacitor for the same bit Q near 20
xrb0p b0p band0 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long and thin, DC path only
xrb0n b0n band0 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ matches xrb0p

xcb1p outp b1p cap_cmim w=6.21u l=6.21u $ twice band0
xcb1n outn b1n cap_cmim w=6.21u l=6.21u $ matches xcb1p
xsb1 b1p band1 b1n vss sg13_lv_nmos w=13.89u l=0.13u ng=8 $ twice band0
xrb1p b1p band1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long and thin, DC path only
xrb1n b1n band1 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ matches xrb1p

xcb2p outp b2p cap_cmim w=8.78u l=8.78u $ four times band0
xcb2n outn b2n cap_cmim w=8.78u l=8.78u $ matches xcb2p
xsb2 b2p band2 b2n vss sg13_lv_nmos w=27.78u l=0.13u ng=16 $ four times band0
xrb2p b2p band2 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long and thin, DC path only
xrb2n b2n band2 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ matches xrb2p

xcb3p outp b3p cap_cmim w=12.42u l=12.42u $ eight times band0
xcb3n outn b3n cap_cmim w=12.42u l=12.42u $ matches xcb3p
xsb3 b3p band3 b3n vss sg13_lv_nmos w=55.55u l=0.13u ng=32 $ eight times band0
xrb3p b3p band3 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ long and thin, DC path only
xrb3n b3n band3 vss vss sg13_lv_nmos w=0.15u l=4u ng=1 $ matches xrb3p

* tail DAC
* Each 50 uA of leg current is one 8 um finger at l=1u. The long channel keeps the full-scale
* current within 4% of 7.6 mA at tt although the legs see only 0.26 V against 0.42 V on the diode.
* A leg that switches off falls into triode and draws charge from the mirror gate (about 10 pF).
* A lone diode recharges it in 20-30 ns, so a follower from ct drives the gate against eight
* load units and xdiode servoes the follower's gate. The tail settles to 1% within 3 ns of a step.
xdiode shift mirror vss vss sg13_lv_nmos w=7.86u l=1u ng=1 $ a unit less 1.8%, for the current iref_vco loses with its drain at 0.75 V
xshift iref iref shift vss sg13_lv_nmos w=48u l=0.5u ng=12 $ follower's density, so xdiode's drain stays one Vgs up as before
xfollow ct iref mirror vss sg13_lv_nmos w=384u l=0.5u ng=96 $ wide for gm at 400 uA; l=0.5u needs the least Vgs, so iref_vco keeps 0.4 V at ss
xload mirror mirror vss vss sg13_lv_nmos w=64u l=1u ng=8 $ eight units, 400 uA; with xfollow 60-90 Ohm on the gate at 100 MHz
xcomp iref vss cap_cmim w=52u l=52u $ 4 pF dominant pole; 1 pF let the loop wind up and overshoot a kick by 0.8%

xfixed tail mirror vss vss sg13_lv_nmos w=208u l=1u ng=26 $ 1.3 mA, always on

xs0 tail tail0 d0 vss sg13_lv_nmos w=3u l=0.13u ng=2 $ 1.5 um a unit, 40 mV drop
xi0 d0 mirror vss vss sg13_lv_nmos w=16u l=1u ng=2 $ 0.1 mA
xs1 tail tail1 d1 vss sg13_lv_nmos w=6u l=0.13u ng=4 $ 1.5 um a unit, 40 mV drop
xi1 d1 mirror vss vss sg13_lv_nmos w=32u l=1u ng=4 $ 0.2 mA
xs2 tail tail2 d2 vss sg13_lv_nmos w=12u l=0.13u ng=8 $ 1.5 um a unit, 40 mV drop
xi2 d2 mirror vss vss sg13_lv_nmos w=64u l=1u ng=8 $ 0.4 mA
xs3 tail tail3 d3 vss sg13_lv_nmos w=24u l=0.13u ng=16 $ 1.5 um a unit, 40 mV drop
xi3 d3 mirror vss vss sg13_lv_nmos w=128u l=1u ng=16 $ 0.8 mA
xs4 tail tail4 d4 vss sg13_lv_nmos w=48u l=0.13u ng=32 $ 1.5 um a unit, 40 mV drop
xi4 d4 mirror vss vss sg13_lv_nmos w=256u l=1u ng=32 $ 1.6 mA
xs5 tail tail5 d5 vss sg13_lv_nmos w=96u l=0.13u ng=64 $ 1.5 um a unit, 40 mV drop
xi5 d5 mirror vss vss sg13_lv_nmos w=512u l=1u ng=64 $ 3.2 mA

.ends vco_core
