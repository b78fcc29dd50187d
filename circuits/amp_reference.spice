* Amplitude reference ladder
.subckt amp_reference vdd vss en rep vref code3 code2 code1 code0 refp refn

* Hold vref across rm
xota_a load_a src_node ota_tail vss sg13_lv_nmos w=4u l=2u ng=2     $ 8 um2 keeps the ladder current error from offset near 0.25%
xota_b pgate vref ota_tail vss sg13_lv_nmos w=4u l=2u ng=2          $ as xota_a
xload_a load_a load_a vdd vdd sg13_lv_pmos w=2u l=4u ng=1           $ long for low offset at 1 uA
xload_b pgate load_a vdd vdd sg13_lv_pmos w=2u l=4u ng=1            $ as xload_a
xtail ota_tail en vss vss sg13_lv_nmos w=0.5u l=10u ng=1            $ acts as a tail resistor while en is high, about 4 uA
xcomp pgate src_node cap_cmim w=14u l=14u                           $ 290 fF Miller capacitor, puts the loop crossover near 10 MHz

* Convert vref to current
xpass src_node pgate vdd vdd sg13_lv_pmos w=4u l=8u ng=1            $ 32 um2 for 0.4% current match with xcopy
xrm src_node vss vss rppd w=0.5u l=590u b=0                         $ 300 kOhm, 2 uA from 0.6 V

* Power down
xoff pgate en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1              $ pulls both current sources off while en is low

* Copy the current into the ladder
xcopy refp pgate vdd vdd sg13_lv_pmos w=4u l=8u ng=1                $ same device as xpass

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
* The comparator kicks refp and det alike at every decision, so refp gets the same 100 fF as det to
* keep the two jumps equal. It also sets a 10-17 ns time constant with the ladder.
xcref refp vss cap_cmim w=8.2u l=8.2u                               $ 100 fF, same as the det hold capacitor

* Tie the ladder foot to rep
xlink refn rep vss rppd w=2u l=1u b=0                               $ 170 Ohm, 0.3 mV at 2 uA

* Wiring
cw_refp refp vss 4f     $ wiring, refp to comparator
cw_refn refn vss 4f     $ wiring, refn to comparator
cw_pgate pgate vss 2f   $ wiring
.ends
