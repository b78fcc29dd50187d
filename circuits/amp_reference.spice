* Amplitude reference ladder
.subckt amp_reference vdd vss en rep vref code3 code2 code1 code0 refp refn

* Hold vref across rm
xota_a load_a vref ota_tail vss sg13_lv_nmos w=4u l=2u ng=2         $ 8 um2 keeps the ladder current error from offset near 0.25%
xota_b ngate src_node ota_tail vss sg13_lv_nmos w=4u l=2u ng=2      $ as xota_a
xload_a load_a load_a vdd vdd sg13_lv_pmos w=8u l=4u ng=2           $ wide, so load_a sits near ngate and the mirror error stays small
xload_b ngate load_a vdd vdd sg13_lv_pmos w=8u l=4u ng=2            $ as xload_a
xtail ota_tail en vss vss sg13_lv_nmos w=0.5u l=10u ng=1            $ acts as a tail resistor while en is high, about 4 uA
xcomp ngate vss cap_cmim w=17u l=17u                                $ 430 fF dominant pole; the enable transient settles without ringing

* Convert vref to current
* The pass device is a follower, so src_node stays a low-impedance node. A PMOS pass device with rm
* on its drain left two poles near 10 MHz and rang for hundreds of ns after en rose.
xpass pdiode ngate src_node vss sg13_lv_nmos w=4u l=1u ng=1         $ 2 uA near weak inversion, leaves 0.45 V for the PMOS diode at 1.14 V
xrm src_node rm_foot vss rppd w=0.5u l=590u b=0                     $ 300 kOhm, 2 uA from 0.6 V
xrm_en rm_foot en vss vss sg13_lv_nmos w=2u l=0.13u ng=1            $ opens the only path to vss while en is low

* Copy the current into the ladder
xdiode_p pdiode pdiode vdd vdd sg13_lv_pmos w=40u l=2u ng=8         $ wide for a low source-gate voltage; 80 um2 for 0.6% match with xcopy
xcopy refp pdiode vdd vdd sg13_lv_pmos w=40u l=2u ng=8              $ same device as xdiode_p

* Ladder
* The base and step are set from trip points simulated with the comparator, so they hold the
* comparator's systematic offset (7-13 mV, larger at low codes) as well as the detector gain of 0.78.
* Each segment carries a PMOS switch that shorts it while its code bit is low. The switches are wide
* because the ladder sits only 0.45-0.75 V above vss, so their source-gate voltage stays near 0.5 V.
* The well of each switch is tied to its upper node.
xseg3 refp tap3 vss rppd w=0.5u l=76.40u b=0                         $ 38.9 kOhm, eight steps
xseg2 tap3 tap2 vss rppd w=0.5u l=38.06u b=0                        $ 19.5 kOhm, four steps
xseg1 tap2 tap1 vss rppd w=0.5u l=18.90u b=0                        $ 9.7 kOhm, two steps
xseg0 tap1 tap0 vss rppd w=0.5u l=9.32u b=0                         $ 4.9 kOhm, one step of 9.7 mV
xbase tap0 refn vss rppd w=0.5u l=191.3u b=0                        $ 97 kOhm, 0.195 V at code 0
xsw3 refp code3 tap3 refp sg13_lv_pmos w=200u l=0.13u ng=40         $ 0.3 kOhm at 0.47 V, 0.6 mV error at 2 uA
xsw2 tap3 code2 tap2 tap3 sg13_lv_pmos w=200u l=0.13u ng=40         $ as xsw3
xsw1 tap2 code1 tap1 tap2 sg13_lv_pmos w=200u l=0.13u ng=40         $ as xsw3
xsw0 tap1 code0 tap0 tap1 sg13_lv_pmos w=200u l=0.13u ng=40         $ as xsw3

* Match the hold capacitor on det
* The comparator kicks refp and det alike at every decision, so refp gets the same 100 fF as det.
* With the switch capacitance it makes refp - refn settle to 1% about 0.6 us after en rises.
xcref refp vss cap_cmim w=8.2u l=8.2u                               $ 100 fF, same as the det hold capacitor

* Tie the ladder foot to rep
xlink refn rep vss rppd w=2u l=1u b=0                               $ 170 Ohm, 0.3 mV at 2 uA

* Wiring
cw_refp refp vss 4f     $ wiring, refp to comparator
cw_refn refn vss 4f     $ wiring, refn to comparator
cw_ngate ngate vss 2f   $ wiring
.ends
