* Tank peak detector
.subckt peak_detector vdd_vco vss outp outn ct en iref det rep

* Couple the tank into the follower gates
* The gates sit 0.25 V below ct because a follower gate held at ct would put det above vdd_vco
* for amplitudes over about 0.6 V, and the followers would leave saturation at the peak.
xcc_p gate_p outp cap_cmim w=11u l=11u     $ 180 fF, 20 times the follower gate load so the coupling loses 5%
xcc_n gate_n outn cap_cmim w=11u l=11u     $ as xcc_p
xrb_p gate_p bias vss rppd w=0.5u l=100u b=0   $ 51 kOhm, 9 ns with the coupling capacitor, short enough for the rppd capacitance to stay small
xrb_n gate_n bias vss rppd w=0.5u l=100u b=0   $ as xrb_p

* Set the gate bias
* The replica carries the bias current through rlvl and rgs, so the gate bias sits about 0.25 V
* below ct without a sink of its own.
xrlvl ct bias vss rppd w=0.5u l=197u b=0   $ 100 kOhm, drops 0.25 V at 2.5 uA
xrgs bias rep vss rppd w=0.5u l=236u b=0   $ 120 kOhm across the replica gate and source

* Followers and hold capacitor
* The followers and the replica sit in isolated p-wells (nBuLay) with the bulk tied to the source,
* so body effect does not scale det - rep down.
xfol_p vdd_vco gate_p det det sg13_lv_nmos w=8u l=0.26u ng=4   $ W/L 31 keeps the peak current near weak inversion; 2.1 um2 for 2.7 mV offset
xfol_n vdd_vco gate_n det det sg13_lv_nmos w=8u l=0.26u ng=4   $ as xfol_p
xchold det vss cap_cmim w=8.2u l=8.2u      $ 100 fF, 4 mV ripple at 5 uA and 12.8 GHz, settles a 20% fall in 7 ns

* Replica follower
* The replica runs at 9.25 uA, 3.7 times the mean current of each follower, which cancels the level
* lost by the pulse-mode followers over temperature near A = 0.7 V. Its sink also takes the 2.5 uA of
* rlvl. amp_reference returns its own current, so only its mismatch reaches rep.
xrep vdd_vco bias rep rep sg13_lv_nmos w=8u l=0.26u ng=4       $ same device as the followers so their thresholds track

* Bias mirror
xdiode gate_mirror gate_mirror src vss sg13_lv_nmos w=8u l=1u ng=8   $ 10 uA in, eight 1.25 uA fingers
xsink_f det gate_mirror src vss sg13_lv_nmos w=4u l=1u ng=4          $ 5 uA follower current
xsink_r rep gate_mirror src vss sg13_lv_nmos w=9.2u l=1u ng=8        $ 11.5 uA, the replica and rlvl only, since the ladder current returns inside amp_reference

* Enable
* One switch blocks iref and one opens every mirror source, so en low leaves no path for current.
xen_in iref en gate_mirror vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 10 uA at a few mV
xen src en vss vss sg13_lv_nmos w=8u l=0.13u ng=4                    $ 32 uA at 4 mV drop

* Wiring
cw_det det vss 4f      $ wiring, det to comparator
cw_rep rep vss 4f      $ wiring, rep to comparator and ladder
cw_gp gate_p vss 1f    $ wiring
cw_gn gate_n vss 1f    $ wiring
.ends
