* Tank peak and valley detector
.subckt peak_detector vdd_vco vss outp outn ct en iref det rep val rep_l

* Couple the tank into the follower gates
* Each tank node drives one NMOS and one PMOS gate through 90 fF, so the tank sees the same
* 180 fF as with peaks alone. The NMOS gates sit 0.25 V below ct because a follower gate held at
* ct would put det above vdd_vco for amplitudes over about 0.6 V.
xcc_p gate_p outp cap_cmim w=7.8u l=7.8u     $ 90 fF, ten times the follower gate load
xcc_n gate_n outn cap_cmim w=7.8u l=7.8u     $ as xcc_p
xcl_p gate_lp outp cap_cmim w=7.8u l=7.8u    $ as xcc_p
xcl_n gate_ln outn cap_cmim w=7.8u l=7.8u    $ as xcc_p
xrb_p gate_p bias vss rppd w=0.5u l=49.66u b=0   $ 25.5 kOhm, 2.3 ns with the coupling capacitor
xrb_n gate_n bias vss rppd w=0.5u l=49.66u b=0   $ as xrb_p
xrl_p gate_lp rep vss rppd w=0.5u l=49.66u b=0   $ as xrb_p
xrl_n gate_ln rep vss rppd w=0.5u l=49.66u b=0   $ as xrb_p

* Set the gate bias
* The replica carries the bias current through rlvl and rgs, so the gate bias sits about 0.25 V
* below ct without a sink of its own. rep is still settling at the first decision after enable,
* so rlvl, rgs and the gate resistors are half the size they could be, which halves its time
* constant to about 13 ns. The PMOS gates sit at rep, which puts rep_l one PMOS source-gate
* voltage (0.39 V) above rep, so det and val meet near the lowest target.
xrlvl ct bias vss rppd w=0.5u l=97.64u b=0   $ 50 kOhm, drops 0.25 V at 5 uA
xrgs bias rep vss rppd w=0.5u l=117.22u b=0   $ 60 kOhm across the replica gate and source

* Peak followers and hold capacitor
* The NMOS followers and replica sit in isolated p-wells (nBuLay) with the bulk tied to the source,
* and the PMOS ones in their own n-wells, so body effect does not scale the readings down.
xfol_p vdd_vco gate_p det det sg13_lv_nmos w=8u l=0.26u ng=4   $ W/L 31 keeps the peak current near weak inversion; 2.1 um2 for 2.7 mV offset
xfol_n vdd_vco gate_n det det sg13_lv_nmos w=8u l=0.26u ng=4   $ as xfol_p
xchold det vss cap_cmim w=8.2u l=8.2u      $ 100 fF, 4 mV ripple at 5 uA and 12.8 GHz, settles a 20% fall in 7 ns

* Valley followers and hold capacitor
xfol_lp vss gate_lp val val sg13_lv_pmos w=16u l=0.26u ng=8     $ twice the NMOS width for a similar current density at the valley
xfol_ln vss gate_ln val val sg13_lv_pmos w=16u l=0.26u ng=8     $ as xfol_lp
xchold_l val vss cap_cmim w=8.2u l=8.2u    $ as xchold

* Replica followers
* The NMOS replica runs at 3.7 times the mean current of each follower and the PMOS replica at 3
* times, which keeps the sum of both readings proportional to the amplitude within 1% from 0.4 to
* 1.1 V at tt. The NMOS sink also takes the 5 uA of rlvl. amp_reference returns its own
* currents, so only their mismatch reaches rep and rep_l.
xrep vdd_vco bias rep rep sg13_lv_nmos w=8u l=0.26u ng=4       $ same device as the followers so their thresholds track
xrep_l vss rep rep_l rep_l sg13_lv_pmos w=16u l=0.26u ng=8      $ same device as the valley followers

* Bias mirror
xdiode gate_mirror gate_mirror src vss sg13_lv_nmos w=8u l=1u ng=8   $ 10 uA in, eight 1.25 uA fingers
xsink_f det gate_mirror src vss sg13_lv_nmos w=4u l=1u ng=4          $ 5 uA follower current
xsink_r rep gate_mirror src vss sg13_lv_nmos w=11.2u l=1u ng=8       $ 14 uA, the replica and rlvl only, since the ladder current returns inside amp_reference
xsink_pd pull_gate gate_mirror src vss sg13_lv_nmos w=4u l=1u ng=4   $ 5 uA into the PMOS mirror

* Pull-up mirror
xpull_d pull_gate pull_gate vdd_vco vdd_vco sg13_lv_pmos w=8u l=1u ng=4     $ 5 uA, four 1.25 uA fingers
xpull_f val pull_gate vdd_vco vdd_vco sg13_lv_pmos w=8u l=1u ng=4           $ 5 uA follower current
xpull_r rep_l pull_gate vdd_vco vdd_vco sg13_lv_pmos w=12u l=1u ng=6        $ 7.5 uA replica current, three times the mean follower current

* Enable
* One switch blocks iref and one opens every mirror source, so en low leaves no path for current.
xen_in iref en gate_mirror vss sg13_lv_nmos w=2u l=0.13u ng=1        $ 10 uA at a few mV
xen src en vss vss sg13_lv_nmos w=8u l=0.13u ng=4                    $ 34 uA at 5 mV drop

* Wiring
cw_det det vss 4f      $ wiring, det to comparator
cw_rep rep vss 4f      $ wiring, rep to comparator and ladder
cw_val val vss 4f      $ wiring, val to comparator
cw_rep_l rep_l vss 4f  $ wiring, rep_l to ladder
cw_gp gate_p vss 1f    $ wiring
cw_gn gate_n vss 1f    $ wiring
cw_glp gate_lp vss 1f  $ wiring
cw_gln gate_ln vss 1f  $ wiring
.ends
