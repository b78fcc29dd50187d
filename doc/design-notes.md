# Design notes

These notes keep each design failure met while building coilclk, with its cause and the fix. Figures are from schematic simulations at the named corner unless a note says otherwise.

## Departures from the plan

| Item | Plan | Design | Reason |
|---|---|---|---|
| Fixed tail leg | 1.6 mA, 7.9 mA full scale | 1.3 mA, 7.6 mA full scale | At the fast corner in band 15 a 0.5 V target sits only 3-4% above code 0 with 1.6 mA, so the comparator may never trip (second reading, S4). |
| Calibration that never trips | cal_fail with the tail at full scale | cal_fail with the tail at code 0 | The amplitude is too high in that case, and full scale would drive the tank far above its range (S4). |
| Loop filter | 12 kOhm, 11 pF, 0.28 pF in total | 8.1 kOhm, 19 pF, 0.48 pF in total | The oscillator gain at the calibrated amplitude is about 320 MHz/V, not 250 MHz/V. The filter keeps the zero near fc/5 and the pole near 8 fc, with a 5.2 MHz crossover, 66 degrees and a closed-loop bandwidth of 7.9 MHz (model/loop.py). |
| Preset band at tt | the band that covers 6.4 GHz at full scale | the band that reaches 6.4 GHz at tail code 23 nearest mid window, found by the loop bench from its own tuning runs | The oscillator runs about 2.7% faster at the calibrated amplitude than at full scale, so the loop bench presets the band that reaches 6.4 GHz after calibration. |
| Varactor | accumulation-mode MOS varactor | sg13_lv_nmos pair with rfmode=1 in inversion mode | The kit's accumulation varicap stops a transient above 50 C. |
| hold switch | transmission gate | one NMOS pass device | The pump has no complementary hold input, and an NMOS passes the 0.6 V preset with about 0.5 V of gate drive. |
| Divider reset | the whole chain held in div_rst | every stage after the converter held; cml_div2 and cml_to_cmos run free | A held CML divider leaves the AC-coupled converter off its running bias, and a DC-coupled converter had no headroom at ss (Divider release). The release is then quantised to a div2 edge. |
| fb retime | none | fb taken from a flop clocked by div4 | The ripple through the TSPC and CMOS stages no longer reaches the PFD, which narrows the first-pair error over corners. |
| Calibration timing | first comparison after 80 ns, one step every 20 ns | first comparison 35 ns after det_en, one step every logic cycle (10 ns) | The amplitude path settles within 25 ns of det_en and the tail DAC and detector within 4 ns of a step (Amplitude detection), so a calibration of 16 steps takes about 200 ns and a run of the amplitude bench took 142-401 CPU s with the peak and valley detector. |
| Amplitude reference | rppd ladder on rep, 20 uA | two current DACs into rppd, refp on rep and refn on rep_l, each with its own return sink, about 91 uA while enabled, 3 nA disabled | No switch sits between the references and the comparator, the path settles within 25 ns of det_en, and the replicas' currents do not depend on vref over rppd (Amplitude detection). |
| Peak detector | peaks only, ports ending det rep | peaks and valleys, ports ending det rep val rep_l, about 35 uA while enabled | The tank's even-order common mode moved a peak-only reading by up to 18% (Amplitude detection). |
| Comparator | StrongARM latch with two input pairs, 20 uA | static preamplifier of two pairs on equal tails before the latch, about 39 uA while enabled at tt (33.5 uA measured before the second tail was raised from 5 to 10 uA), 0.3 uA disabled | The latch kicked its inputs in the direction of each decision and raised the offset in the circuit fivefold (Amplitude detection). inn takes val. |
| Full scale before the first decision | the tail at full scale from the start of the calibration | the previous code for the first two cycles of the wait, full scale for the last two (20 ns) | With settled band switch terminals the full-scale tank at ff exceeds the 1.65 V oxide rating, so the time at full scale is kept to what the tank and detector need to follow the rise (Full-scale swing). |
| Amplitude reference resistors | rppd | rppd with about 7% of rsil in each step resistor | vref falls about 0.84 mV/K while the detector's gain holds over temperature, so with rppd alone the trip sat 4.8% lower at ss than at tt (Trip lower at the slow corner). |
| Pump replica amplifier input | vctrl | vctrl through 100 kOhm and 1 pF | A replica that followed every step of vctrl pulled the main sink off for tens of ns after a large pulse, and later cycles carried 10-15 fC of it (Charge pump memory at ss). |
| Preset release | none | CTRL bit 2 with the manual bit releases at the band and tail registers without calibration | The loop benches start from preset codes, as the specification's lock rows ask. A user can also set the codes by hand. |
| Logic bench oscillator | a quadrature state at the VCO frequency over 32 | the nominal divided phase from a ramp of the time since release, and a bounded quadrature state turning at the offset from it | A state turning at the divided frequency was accurate only at steps of about 100 ps, about five times the cost (Logic bench, State turning at the divided frequency). |
| Band search amplitude | search at full-scale tail, calibration after it | calibration in the reset band first, search at the code it found, calibration in the chosen band | The oscillator runs 2.6-2.8% faster at the calibrated amplitude than at full scale, about 2.5 band steps, so a search at full scale picks the wrong band. |
| Count windows of a running loop | not stated | back to back, each 512 logic cycles, the end of one the start of the next | Two counts in a row off the same way start a new search, and with no gap between windows a locked loop can't read them on jitter alone (Lock and recovery rules). |
| Band bank | 5.8-7.0 GHz at tt, steps of 1.25% on average, about 40% overlap, nearly the same in every band | unit capacitor 29 fF, 5.88-7.03 GHz at tt at the calibrated code, steps of about 1.1% on average, overlap from about 33% at the top of the bank to 53% at the bottom at ss and -40 C | At the calibrated code the varactor's span hardly grows with frequency while the band step grows as its cube, so the top of the bank sets the overlap, and with the plan's step it fell to 16% at ss and -40 C (Band overlap at slow and cold). The unit is as large as that overlap allows, so that the range spans the bands' spread from ss devices with bcs passives to ff devices with wcs passives (Coverage at slow devices with best-case passives). |

## Whole-loop simulation cost

The whole loop on transistors holds about 270 sg13_lv devices, and ngspice spends about 15 us on each PSP103 evaluation. A time point takes about 3.3 Newton iterations, and the 3 ps maximum step with the dividers' edges gives about 390 accepted points a simulated ns. A 400 ns run of benches/loop.sp at tt_1v20_27C took 3445 CPU seconds, which is 8.6 CPU seconds a simulated ns (whole_loop configuration, schematic, on a loaded 8-core machine). Replacing the rppd resistors by ideal ones changed nothing, so the cost is in the MOS devices.

A lock run with calibration needs about 440 ns before release (start, 80 ns of detector settling, up to 15 calibration steps of 20 ns) and about 350 ns after it (lock and 40 locked reference cycles). That is about 110 CPU minutes at one corner, which is past the 30 minutes at which the specification splits the loop bench and past what CI can run at three corners.

### Loop bench

The loop bench therefore takes the specification's two runs at every corner. Step 1 measures the transistor core's tuning at tail code 23 and picks the band that crosses 6.4 GHz nearest 0.6 V, then runs the core with the whole chain for the release delay, the steady delay and the varactor's capacitance on vctrl. The settling run keeps the reference buffer, PFD, pump, filter, bias, release flop and clk_logic divider on transistors with the logic co-simulated, and fits the oscillator and dividers as a Verilog-A model (model/README.md). A short probe of the same deck finds the model's own first-pair error, and the reference is then shifted once after the releasing edge so that the first pair starts 150 ps apart. The run goes on to 2.2 us after release. The ten-cycle run is the whole transistor deck from the same preset codes with `set xtrtol=7`, KLU with rshunt, and a 3 ps maximum step, at about 4.5 CPU s a simulated ns. At tt the bench took 208 CPU s for step 1, 19 s for the pre-run, 279 s for the settling run with its probe and 754 s for the ten-cycle run, 21 CPU minutes in all, in the CI run of commit 0ee1219. In the CI run of commit 04e63a1, with the ten-cycle run's fast start, it took 152, 13, 237 and 401 s (with an 8 s light pre-run), 812 s in all.

- **Warning read as an error.** In the CI run of commit 81063c1 the ten-cycle run at tt stopped the loop bench. Its operating point needed source stepping after gmin stepping failed, with the larger detector, reference and comparator in the deck, and ngspice's warning "singular matrix" from the gmin steps was printed after an unfinished debug line of the kit's models ("OSDI(debug) n."), so the bench's log check took it for an error. The check now strips that prefix before it tells warnings from errors, and errors still stop the bench.
- **Ten-cycle run's start.** The ten-cycle deck ran 96 ns before chain_rst fell, for the reset, the register writes and the bench's six-cycle bias wait, at about 2.9 CPU s a simulated ns. The reference now runs at 1 GHz until 15.5 ns, so the logic passes its reset, writes and wait on fast edges while the oscillator runs from its preset codes with vctrl held, and the release comes at about 35.7 ns. A light pre-run of the same stimulus finds the release, and the bench requires at least three 200 MHz reference edges before the releasing edge. At tt the step took 354 CPU s against 535 s for the old deck run beside it under the same load (-34%). The ten cycles after release cost about 294 s at 4.6 CPU s a ns and are the same in both decks, so half is out of reach without a larger step, which moves the tank frequency by about 0.45% at 6 ps (about 22 ps of phase a reference period), or fewer devices.
- **Time reversal with fast writes.** Register writes placed between the 1 GHz edges met rejected time steps, which the co-simulated logic cannot take back. The writes sit on the fast reference's edges.
- **Charge read from the capacitors.** The old reading summed C1 v(zero) and the total capacitance on vctrl times v(vctrl) at one instant. The varactor puts a ripple at twice the tank frequency on vctrl (about 50 mV peak to peak at 12.8 GHz in the tt run), and the capacitance terms outweighed the pump's 0.4 fC a ps. The bench now writes a copy of the top level with a 0 V probe in series with the pump's vctrl pin, integrates that current before resampling, and reads each cycle's net charge over one pump pulse (between the midpoints of successive pairs), with the charge at each end averaged over a tank period. The locked error is where a straight line through the cycles' charge against their phase error crosses zero, refitted on the cycles within 30 ps of the crossing until the set stops changing, and each cycle's sign is judged about it outside a 3 ps dead band. At tt this gave a locked error of +9.0 ps against the settling run's 8.4 ps static error and no wrong sign in six judged cycles (loop bench, commit 11af20c). With the pump's filtered replica (Charge pump memory at ss) the CI run of commit 04e63a1 reads locked errors of 21.0, 12.9 and 18.0 ps at tt, ss and ff and no wrong sign in 11, 10 and 10 judged cycles, and the whole transistor loop no wrong sign in 59 (make loop from a fresh clone of that commit), where the old reading counted 84 wrong of 92.

### Whole transistor loop at tt

`make loop` runs the whole deck at tt from the same preset codes. A first run to just past the first pair finds its error, and the second run shifts the reference after the releasing edge so that the first pair is 150 ps apart, which leaves everything before that edge as it was. It then runs 100 reference cycles. The run at tt (commit 9e83c77, schematic) released with the first pair 150.2 ps apart and locked in 213.6 ns, settling to 18.5 ps of static phase error with vctrl at about 0.70 V. Every one of 99 fb periods held 32 VCO cycles, no cycle's charge had the wrong sign, and the power was 11.2 mW. It took 61 CPU minutes for 596 simulated ns. The same run from a fresh clone of commit 04e63a1, with the pump's filtered replica and the current-based sign reading, locked in 33.8 ns from a 150.2 ps first pair with 17.7 ps of static phase error, 0 wrong counts in 99 fb periods, no wrong sign in 59 judged cycles about a locked error of 18.3 ps, 11.6 mW and 22.5 mV of vctrl ripple within a reference cycle, in 2962 CPU s (doc/lock_whole_tt.png). A fresh clone of commit e1f054d, with the completed logic sequence, gave the same figures in 1549 CPU s on a less loaded machine. The settling run at tt locked in 224.5 ns with 7.5 ps of static phase error in the CI run of commit 0ee1219, and in 84.5 ns with 8.8 ps in the CI run of commit 04e63a1 (doc/lock_settle_tt.png).

### CPU by bench

The CI run of commit 04e63a1 on 8 cores took 51 minutes of wall time (3080 s, with a `make loop` and a 30-sample block run on the same machine for its first 40 minutes). Each bench's CPU, summed over its runs by scripts/bench_cpu.tcl:

| Bench | Runs | CPU s | CPU min a run | Plan's CPU table |
|---|---|---|---|---|
| amplitude | 72 | 14770 | 3.4 (1.8-5.4) | 1.4 |
| loop | 3 | 2421 | 13.5 | 8.5 |
| pfd | 3 | 1232 | 6.8 | 0.5 |
| amp_enable | 3 | 943 | 5.2 | 3.4 |
| vco | 3 | 802 | 4.5 | 4 |
| all | 84 | 20168 | | |

The CI run of commit e1f054d on 8 cores took 31.6 minutes of wall time (1893 s, with a `make loop` on the same machine for its first 30 minutes), 186 CPU minutes over the benches: amplitude 8054 s over 72 runs, loop 1305 s, pfd 688 s, amp_enable 511 s, vco 472 s, logic 121 s and logic_reset 1 s, and the faults check, which rebuilds the logic with the planted slip and reruns the logic bench, took 203 s of wall time. The figures of every transistor bench were the same as in the run of commit 04e63a1.

The CI run of commit 684a0e1 on 8 cores took 33 minutes of wall time (1983 s, with a `make loop` on the same machine for its first 30 minutes), 193 CPU minutes over the benches: amplitude 7849 s over 72 runs, loop 1466 s (482-499 s a corner, with the model's step at 65-74 s), pfd 642 s, model 610 s (200-209 s a corner, of which the jitter estimate 79-80 s), amp_enable 488 s, vco 430 s, logic 116 s and logic_reset 1 s. The faults check, which now also reruns the model bench at every corner with the filter resistor at half its length, took 216 s of wall time. The transistor benches gave the same figures as before. `make loop` from a fresh clone of that commit gave the same figures in 1511 CPU s.

This machine is slower than the one the plan's table was measured on: the same 16 amplitude runs at tt took 2786 CPU s here at commit ea03a99, about 2.9 minutes a run against the table's measured 2.0. At 04e63a1 they took 3152 s, so the amplitude bench is about 13% more expensive, not a third less, for the reasons under Where the amplitude bench's time goes (pending row amplitude_run_cost). The loop bench's ten-cycle run took 370-401 CPU s against 539-593 s for the old deck (pending row loop_cycles_cost), and the loop bench 801-812 s a corner against 908-983 s before. The pfd bench rose from under a minute to about 7 minutes a corner with the pump as its load (pending row pfd_bench_cost).

### First whole-loop runs

The first whole-loop run at tt_1v20_27C (400 ns) did not lock. The calibration ended with cal_fail after its first comparison, with the tail left at full scale. The oscillator then ran about 2.7% slow in band 9, and after release vctrl rose to 1.14 V while the phase error slipped by about 65 ps a reference cycle. A 120 ns rerun that wrote the detector nets showed the cause. With det_en low, the reference ladder and the replica sit far from their working levels (refp at 1.57 V and rep at 1.33 V). After det_en rises, refp - refn starts at 0.82 V and is still 0.65 V 65 ns later, against 0.39 V when settled for code 11. The ladder's 200 um switches and 100 kOhm segments at 2 uA give time constants of tens of ns. The logic compares after 80 ns, when det - rep (0.41 V at full scale) still reads below the unsettled reference.

The block bench benches/blocks/amp_enable.sp reproduces it without the loop. The amplitude code changes while the path is disabled, as it does when the logic leaves reset, and the ladder taps have no current to hold them. The code edges kick them through the gates of the 200 um ladder switches, which puts refp above the supply, and the 2 uA ladder current then slews them back for hundreds of ns. With the code already set at the operating point the same deck reads correctly at full scale (det - rep = 0.51 V against 0.36 V, comparator high). With the code written 50 ns before enable it reads refp - refn = 0.64 V 60-80 ns after enable, and the comparator stays low (amp_enable, tt_1v20_27C, schematic). From a settled disabled state the reference still needs about 0.6 us to settle to 1% (amp_reference alone at tt), mostly because of the four wide ladder switches. The ladder must hold defined levels while disabled, or its switches must shrink, so that it settles within the logic's 80 ns. Both cases are now rows of the amp_enable bench, met with the current-DAC reference (Amplitude detection).

Loosening the Newton tolerances (reltol 2e-3, vntol 10 uV, abstol 0.1 nA) cut the iterations a point by a quarter. The phase error is read from edges to about 1 ps, well inside the 20 ps lock window.

## Oscillator

- **Pair too small for the tail.** A 32u/0.13u pair left the tail node at 0.15 V at full scale, so the DAC legs went into triode and only 5.8 mA flowed. The pair is now 96u/0.2u, which puts the tail node at 0.30 V.
- **DAC short at full scale.** Legs at l=0.5u gave 6.9 mA at full scale, because they see 0.26 V against 0.47 V on the diode. Legs at l=1u give 7.28 mA while oscillating at tt.
- **Coil resistor failed to parse.** ngspice's parameter parser has no `pi`, so the series resistance is written as the half-coil reactance at 6.4 GHz (20.106 Ohm) over coil_q.
- **Varactor Q falls with length.** The kit's rf model puts a fixed 40 Ohm gate resistance in each varactor, which gives a Q of about 1.6 at l=0.5u. The varactor stays at l=0.3u (Q about 3.5).
- **Frequency follows amplitude.** The oscillator runs 2.6-2.8% faster at 0.8 V than at full-scale tail, at every corner (vco_core study in band 6 at tt). That is about 2.5 band steps, so a band search at full scale followed by a recount that moves at most one band can land on the wrong band. The band search must run at a mid tail code or search again after calibration. The logic now calibrates in the reset band first and searches at the code it found (Departures from the plan, Band search amplitude).
- **Gain and amplitude move with vctrl.** At code 24 the gain is 310-330 MHz/V mid window, steeper at low amplitude, and the amplitude rises about 10% from 0.35 V to 0.85 V. After a calibration at the preset, the amplitude can move about 5% over the window, which the amplitude rows must absorb.
- **Slow switched-off bank nodes.** With a band bit clear, the switch terminals float and take a few hundred ns to self-bias, so the amplitude drifts 0.7% over 150 ns at 0.8 V.
- **One start per point was too slow.** Starting the oscillator for each of 112 points took about 6.5 min a corner. The VCO bench starts once a band and steps vctrl through seven levels (4 min, within 0.9 MHz of separate starts).
- **Tail DAC recovered in 20-30 ns.** A leg whose switch opens drops its mirror device into deep triode, which takes about a third more channel charge from the shared mirror gate (about 10 pF of leg gate). A single 50 uA diode of about 0.6 mS recovered with a 20-30 ns time constant, so 5 ns after a coarse calibration step the amplitude read 2-4% low (tt_1v20_27C, band 9). A follower from ct (xfollow, 384u/0.5u) now drives the gate against eight diode units (400 uA at tt), and the input diode servoes the follower's gate through a 4 pF dominant pole. The tail current is back within 1% 1.6-2.7 ns after a step, and the amplitude within 1% 1.8-3.7 ns after the calibration's own steps at tt, ss and ff. With 1 pF of compensation the loop wound up and overshot a kick by 0.8%. The follower draws 360-450 uA from ct, and the currents at codes 63, 23 and 0 moved by at most 0.21%. The least band overlap is now 36.6%, 34.1% and 34.4% at tt, ss and ff (vco, CI run), against 38.0%, 34.4% and 36.9% before.
- **Follower headroom.** A 24u/0.13u follower needed 0.6 V of gate drive, which pushed iref_vco's PMOS source in vref_bias out of saturation and the DAC 7% low. The sg13_lv NMOS needs the least gate voltage near l=0.5u, where iref sits at 0.72-0.75 V and the source keeps 0.40 V at ss. The source still loses 2.6-2.7% of its current at that drain voltage, so the input diode is 1.8% narrower than a unit.
- **Amplitude creep after a step.** In band 9 the amplitude keeps rising by about 0.4% over 10 ns after a coarse step while the tail current is flat. In band 15, where every bank switch holds its terminals, the same steps settle to 0.1% within 4 ns, so the creep comes from the switch terminals of the clear band bits.
- **Load on vdd_vco.** With the follower the core draws up to 8.6 mA at full scale at ff, more than the 8 mA that the plan sizes the LDO's pass device for.
- **Ideal tail bias in the tuning bench.** The vco bench fed the tail DAC an ideal 50 uA, while the IP's unit is a copy of vref over rppd (review finding L5). The bench now takes iref_vco from vref_bias. The DAC then runs about 15% low at ss (6.31 mA against 7.43 mA in band 9 at 0.6 V), and the coverage rows still hold: 5.804-7.000 GHz with 38.0% least overlap at tt, 5.707-6.978 GHz with 34.4% at ss and 5.904-6.985 GHz with 36.9% at ff (vco bench, schematic).
- **Band overlap at slow and cold.** The vco bench read the bands at full scale with a 20 fF estimate of the tank load, at tt, ss_1v14_125C and ff_1v26_m40C only, and gave 34-37%. The band search and lock run at the calibrated code, where the swing is smaller and the cleared bits load the tank less, so the step is larger. The bench now finds each band's calibrated code at vctrl 0.6 V (the least tail code whose amplitude reaches the target 10-11 ns after start), with the tank loaded by the peak detector (off), cml_div2 and cml_to_cmos as the top level wires them, and reads 0.35, 0.6 and 0.85 V at that code. On the 33 fF bank at ss devices, 1.14 V and -40 C (wcs passives, vdd_vco 0.90 V) the least overlap was 16.3% at the reset target (bands 0/1) and 18.6% at the highest (bands 1/2), with bands 0-3 under 25% (the new vco bench on the circuit of commit cfb0a7a, split over the bands, schematic). The span there is 121-137 MHz from the bottom of the bank to the top, while the step grows from 62 to 114 MHz: the step follows the cube of frequency and the varactor's span hardly does. The bank was scaled by 0.78 in capacitance and switch width, which keeps each bit's Q, and cfix grew from 223 to 252 fF to bring 6.4 GHz back to band 8 at tt. At ss and -40 C the least overlap became 39.6% at the reset target and 42.9% at the highest (bands 0/1 both), and at tt 50.0% (first attempt; run of commit e03323b, schematic). Coverage narrowed to 5.96-7.03 GHz at tt and 5.85-6.97 GHz at ss and -40 C. 6.4 GHz fell in band 8 at 0.576 V at tt. At the other targets, split runs of the vco bench at commit e03323b: at ff_1v26_m40C 48.8% at the reset target and 49.1% at the highest, coverage 6.113-7.121 and 6.071-7.039 GHz; at ss_1v14_125C 45.5% and 46.2%, coverage 5.789-6.891 and 5.764-6.834 GHz (bands 8-15 there with the first search code moved near the answer); at ss devices, 1.14 V and -40 C 57.1% at the lowest target (0.5 V), coverage 5.877-7.076 GHz. The lowest target runs about 1.5% faster at the top of the bank and 0.5% at the bottom, so at the fast corner the lower end at 0.5 V would sit near 6.14 GHz (estimate from those two runs, not run), about 1.6% below 6.24 GHz; the drawn core's wiring will add capacitance and lower every band.
- **Coverage at slow devices with best-case passives.** The vco bench ran at the locked corners, where the passives follow the devices, and at ss devices with wcs passives at -40 C. With bcs passives the bands sit highest. At ss devices, 1.14 V and bcs passives (vdd_vco 0.90 V, coil_q 10) the bench, split over the bands, read the low end of the coverage at 6.263 GHz at -40 C and 6.193 GHz at 125 C at the reset target, and at 6.293 and 6.246 GHz at the lowest target, against 6.24 GHz (circuit of commit b035046, 26 fF unit, 252 fF cfix, schematic). Slow devices put less charge in the inversion-mode varactor and the pair, cold raises their threshold further, bcs cap_cmim lowers every capacitor, and a smaller swing raises the frequency. The other extreme is ff devices with wcs passives at 125 C, where the high end at the highest target was 6.620 GHz (band 0 at tail code 58), 0.9% above 6.56 GHz. Between the two the range had 0.7% to spare, and cfix moves the top of the bank more than the bottom, so cfix alone could not cover both. Single bands were run at the points that bind (the lowest target in band 15 at ss, bcs, -40 C, the highest target in band 0 at ff, wcs, 125 C, and bands 0 and 1 at the reset target at ss, wcs, -40 C for the overlap), on scratch copies of the vco bench whose search starts near the answer:

| Bank, varactor and cfix | Low end at ss, bcs, -40 C, 0.5 V | High end at ff, wcs, 125 C, 0.9 V (tail code) | Least overlap at ss, wcs, -40 C |
|---|---|---|---|
| as before (26 fF unit, 34u, 252 fF) | 6.293 GHz | 6.620 GHz (58) | 39.9% (CI run of commit 1d0dce7) |
| varactor 38u, cfix 246 fF | 6.296 GHz | 6.635 GHz (61) | 41.1% |
| bank x1.12, cfix 248 fF | 6.211 GHz | 6.631 GHz (60) | 32.1% |
| bank and varactor x1.12, cfix 240 fF | 6.221 GHz | 6.658 GHz (63) | 34.0% |
| bank and varactor x1.18, cfix 234 fF | 6.183 GHz | short of 0.9 V at full scale (0.885 V) | 25.6% |
| bank x1.12, cfix 251 fF, kept | 6.199 GHz | 6.610 GHz (61) | 32.7% |

A larger varactor adds loss with its span (its Q is 4-6 at 6.4 GHz and tt in a small-signal run, with the kit's rf gate network), so at ff, wcs and 125 C it ran the highest target to full scale. The bank moves the bottom of the range and barely the top. The unit is now 29 fF with the switches scaled with it, so each bit keeps its Q, and cfix is 251 fF (first attempt, scratch runs on the circuit of commit b035046 with the kept sizes).

With those sizes, at ss devices, 1.14 V and bcs passives the coverage starts at 6.169 GHz at -40 C and 6.103 GHz at 125 C at the reset target, and at 6.199 and 6.153 GHz at the lowest target. The least overlap there is 34.0% and 48.3% at the reset target and 55.7% and 62.0% at the lowest (`signoff run signoff/coilclk_crossings.toml` on the circuit of the commit that made this change, schematic, SIGNOFF PASS). At ff devices, 1.26 V and wcs passives (vdd_vco 1.00 V, coil_q 12) the high end is 6.767 and 6.700 GHz at -40 C at the reset and highest target, and 6.677 and 6.610 GHz at 125 C (scratch copies of the vco bench, one band a run, bands 0-7 at -40 C and 0-5 at 125 C, least overlap of those bands 41.2-42.4%). At the locked corners the coverage is 5.876-7.031 GHz at tt, 5.699-6.882 GHz at ss_1v14_125C and 6.032-7.117 GHz at ff_1v26_m40C, with least overlaps of 45.2%, 40.5% and 44.5%, and 32.7% and 37.2% at ss with wcs passives and -40 C at the reset and highest target (vco bench, same circuit). The band step is 0.87-1.27% at tt, and 6.4 GHz falls in band 7 at 0.543 V there. On the same circuit the model bench gives phase margins of 62.2, 62.5 and 57.5 degrees and jitter estimates of 0.129-0.250 ps at tt, ss and ff, and the logic bench fails no check in 11 cases.

In the CI run of commit 5dd9a1e (the same circuits, with `make loop` beside it) every row that it finished and that held before the change still holds. The settling run locks in 44.8-319.4 ns, and the worst phase margin is 57.5 degrees at ff. The calibrated amplitude lands within -3.5% to +2.6% at code 11, and the ten-cycle run reads no wrong count or sign. That run timed out in the loop bench's model step, and in the CI run of commit 02d4082 the model's largest difference from the ten cycles is 13.9%, 7.7% and 7.9% of the first pair at tt, ss and ff. amp_enable's reference error at ff rose from 0.55% to 0.95% of its 1% bound, and the cause was not looked into. `make loop` from a fresh clone of commit 5dd9a1e (the same circuits) locked in 198.6 ns with a 19.8 ps static phase error.

The tail DAC follows vref over rppd, so at these crossings its range runs out at both ends (pending row tail_range_crossings). At ss, bcs and -40 C tail code 0 already passes the lowest target in bands 0-3, as it did before the change (0.511-0.558 V, vco bench). At ff, wcs and 125 C the highest target takes codes 61-63 in bands 0-6, and band 15 reaches 0.888 V at full scale, because the lower bands now reach lower frequencies, where the tank needs more current. Bands 7-15 lie below 6.24 GHz there, and the bank before the change reached 0.9 V in every band with codes 58-63.

- **Preset tail code.** Tail code 23 gives 0.806 V in band 9 at vctrl 0.6 V at tt (tail_preset block bench, schematic), so the logic's reset tail and the loop benches' preset use it. The same code gives 0.60 V at ss and 0.94 V at ff, because the DAC follows vref over rppd. Only calibration brings these back to target.

## Bias and charge pump

- **Reference spread.** One Vgs plus a large PTAT resistor gave vref of 0.65, 0.74 and 0.58 V at the three corners. Two stacked Vgs with a small PTAT trim resistor give 0.609, 0.592 and 0.594 V. The reference still falls 0.84 mV/K at tt, so it holds 2% only because the corners pair slow with hot and fast with cold. At the crossings it moves by 23-24% (pending row `vref_crossings`).
- **Reference moved with supply.** With 0.5 um core devices, vref moved 0.27 V per V of supply. The core devices are now 1-2 um long.
- **Replica without switches.** Without switch copies in the replica branch, up/down mismatch reached 12%, because the switches act as cascodes at the window ends. Replica switches at one eighth size bring the mismatch to 0.65% at tt.
- **Amplifier range.** Servoing the PMOS side conflicted with the sink gate's range. The PMOS diode is programmed and a strong-inversion NMOS sink with its gate near 0.6 V is servoed.
- **Switch and mirror sizes at ss.** At ss and vctrl 0.85 V the 8 um dn switch saturated (now 16 um), and 2 um mirror PMOS devices pushed the input pairs into triode (now 16 um).
- **hold loads vref.** vpreset is vref behind its 100 kOhm, 10 pF filter, so asserting hold with vctrl far from 0.6 V takes microseconds. The sequencer asserts hold from reset, and the loop bench presets vctrl.
- **Disabling the pump lost its operating point.** cp_en cut every current leg, so the source, replica, error amplifier and idle buffer started from nothing at release and kicked +55, +85 and +38 fC into the filter at ss (review finding L3). The legs now stay on. cp_en enters a NAND with each PFD output, so while it is low both currents flow through the idle switches. The pump_release block bench (hold and cp_en released together, ref and fb aligned) reads at most 5.3, 2.3 and 8.5 fC a cycle over the first 20 cycles at tt, ss and ff, which is the steady offset of the aligned pump (-4.8, +2.8 and -11.6 ps) with no kick at release.
- **Switch gate skew.** Each switch pair is now driven from one PFD output, through an inverter on one side and an always-on transmission gate on the other, with a weak cross-coupled pair between them. The dn pair's gates cross within 2.5-7 ps at every corner. The up pair's drivers rise slowly on purpose so that the PMOS pair crosses near 0.4 V, which leaves 34-62 ps between its gates at mid-rail, so review finding L2 is only partly repaired. The net charge a cycle with aligned inputs depends on the driver ratio by several fC, and no single ratio nulls tt, ss and ff together. With the sizes drawn, the open-loop static offset is -4.8 ps at tt, +2.8 ps at ss and -11.6 ps at ff (pump_release, cycles 10-19).
- **Slow wander after release.** idle - vctrl moved by up to 25 mV and the sink gate by 3-4 mV over about 100 ns after release at ss. Doubling the idle buffer's tail to 50 uA reduced the wander without removing it. A 20 kOhm, 0.25 pF low-pass on the error amplifier's vctrl input helped little and was taken out, because it stored charge from vctrl that the ten-cycle run's charge reading could not see (at ff it made a cycle with fb 24 ps late read -9 fC). The slow loop is not identified yet.
- **Charge pump memory at ss.** The replica amplifier made rep follow every step of vctrl. The charge for its 2 pF Miller capacitor came from the one-eighth replica sink, so after a large pulse ng and the main sink sat 15-20 mV off for 20-30 ns, the idle buffer saturated on the difference between source and sink (idle up to about 100 mV from vctrl), and each cycle carried 10-15 fC from the cycles before it. The ten-cycle run at ss read two wrong-sign cycles of nine and a fitted gain of 1.3 fC a ps against 0.4 expected (loop bench, commit 346b11a). The amplifier now reads vctrl through 100 kOhm and 1 pF, so the replica follows only the average of vctrl, and the loop bench reads no wrong sign at tt, ss or ff. The price is a slower tail of the settling run: lock from the 150 ps first pair took 84.5 ns at tt and 44.5 ns at ff, against 54.5 and 34.5 ns before (loop bench, commit 21f4f96). A doubled idle buffer tail halved the idle offsets but barely changed the charges, and was not kept. After a 90 ps cycle the next cycles still carry about 3.5, 2.3, 1.5 and 0.7 fC at tt.
- **Switch nodes collapse at ss.** The dn switch pair crosses at 0.52 V while nsnk sits at 0.42 V, so at each switching event nsnk falls to 0.14-0.19 V and psrc rises to 0.82 V, which kicks ng by 30-45 mV for about 200 ps (scratch bench at ss, commit 346b11a). This is open, with pump_switch_skew.

## Amplitude detection

- **Gates on the tank compressed the reading.** With the follower gates on the tank and drains on vdd_vco, det reached vdd_vco above about 0.6 V of amplitude. The gates are now coupled through 180 fF and biased 0.25 V below ct, and the replica's gate sits at that bias.
- **Body effect scaled det - rep by 0.87.** The followers and the replica sit in isolated p-wells with the bulk tied to the source. The layout must keep this, and the well junction is not modelled.
- **Detector gain.** det - rep reads 0.78 times half the amplitude (about 5% is lost in the coupling, the rest in the pulse-mode followers), within 1% over A = 0.4-1.0 V at tt, ss and ff. The ladder is scaled to this gain and to the comparator's systematic offset, from trip points simulated at tt.
- **Off-current leak.** One switch in the mirror sources let iref flow backwards into ct (0.9 uA). A series switch on iref removes it.
- **Clocked comparator tail kicked the inputs.** The tail floated up by 0.5 V in reset and kicked refp by 120 mV. The input sources now sit on vss with the clocked switches above the drains.
- **Decision memory.** Without a reset of the middle nodes, decisions alternated over 8 mV. Precharge devices on those nodes remove it.
- **Comparator offset.** Sigma is 5.3 mV over 10 mismatch samples at tt, above the 4 mV budget of the plan. Longer input devices made it worse (9.3 mV).
- **Reference loop rang on enable.** A PMOS pass device with a Miller capacitor had a right-half-plane zero near 9 MHz. An NMOS follower pass device with a dominant pole at the amplifier output settles without ringing.
- **Trip point at ff.** At ff_1v26_m40C code 0 trips at 102% of its target instead of about 97.5%, because the comparator's offset moves with input level and corner.
- **Reference too slow after enable.** The first reference (2 uA through a 195 kOhm ladder with four 200 um switches) settled in hundreds of ns after det_en, and a code written while disabled kicked its taps above the supply (First whole-loop runs). amp_reference is now a current DAC on a fast V-to-I loop. A degenerated NMOS pair drives the gate of unit PMOS sources (0.5u by 1u, 0.625 uA each), one group of 16 holds vref across a 60 kOhm rppd, and a base of 17 units and binary legs of 1, 2, 4 and 8 units feed refp. Each leg is steered into refp or past rf (15.5 kOhm) into ro, so 32 units (20 uA at tt) always leave through ro and the block's own sink, and no switch sits between refp and the comparator. refp - refn is within 0.27%, 0.21% and 0.34% of its settled value at the decision 35 ns after det_en at tt, ss and ff, whether the code was set at the operating point or written while the path was disabled (amp_enable rows, CI run of commit 681a367). Disabled, the block draws about 2 nA. Enabled it draws about 63 uA at tt against the plan's 20 uA, because the amplifier needs its current to trim the sources within a few ns.
- **Slewing from off.** With about 200 fF on the source gates held at vdd while disabled, the amplifier took 6-8 ns to slew them down and the current overshot by 30-40%, so the loop settled 20-28 ns after enable. A 110 fF capacitor from the inverted enable to the gates now moves them most of the way on the enable edge, and the current settles to 1% 10-13 ns after enable.
- **Follower pass device out of headroom.** The old NMOS follower with a PMOS diode on its drain had 0.04-0.09 V of drain-source voltage at ss with 20 uA, the loop gain fell to 10-23 dB and the converted voltage sat 3-5% below vref. The pass device is now a PMOS unit source. Cascoded amplifier loads latched after an overshoot, so the loads are plain mirrors, and tails mirrored from the block's return diode with source resistors give about 50 dB of loop gain.
- **Tap tree too slow.** A 16-tap string with a tree of PMOS switches needed 30 switches, sat near 0.55 V at code 0 where a 2 um switch is 18.5 kOhm, and did not recover from the comparator's kick within a cycle. Wider switches added junction capacitance and drift error. The current DAC has a code-independent path to refp.
- **rep drifts after enable.** The detector's gate bias settled through about 80 kOhm and 360 fF, so rep still fell by 1-3 mV/ns 25 ns after enable. refn was first taken from the DAC's foot through 8.8 kOhm and 100 fF, which delayed it as much as refp lags the foot, so the drift did not appear in refp - refn. With the valley path (below) the bias resistors are halved, which halves the time constant to about 13 ns.
- **Kickback.** With only the comparator's gate on refp each decision kicked refp by 70 mV against 43 mV on det, which holds 100 fF, and at code 0 the comparator decided low with det - rep 12 mV above refp - refn. refp and refn each get 100 fF to the foot. A kick still throws refp - refn by 5-25% for about 2 ns after each decision, so the amp_enable bench reads the reference just before the decision edge.
- **Ladder current through rep.** Returning the DAC current through rep, with the replica's sink grown to match, would tie the replica's current to vref over rppd against iref_det, which moves by 10-20% over corners. The DAC returns its current through its own degenerated sink, only 0.1-0.6 uA of mismatch reaches rep, and the replica's sink in the peak detector is 11.5 uA.
- **Tank common mode moved the reading.** On the transistor tank (scratch runs with the tail code stepped every 30 ns, tt) the positive peaks of outp and outn sat 16-18% below A/2 in band 0 at A = 0.4-0.56 V and 11% above it at 1.37 V, while the valleys moved the other way. The tank nodes carry an even-order common-mode swing from the pair's rectified current, and the coil model's 0.25 nH of common-mode inductance resonates with the single-ended tank capacitance near twice the oscillation frequency in the high bands. A detector of the peaks alone read 0.67 of its sinusoidal gain in band 0 at 0.56 V, and the calibration at the 0.5 V target ended 10.6-17.7% high in band 0. The detector now also holds the valleys. Each tank node drives an NMOS and a PMOS follower gate through 90 fF each, so the tank still sees 2 x 180 fF. PMOS followers hold the lower valley on val against a 5 uA pull-up, and a PMOS replica with its gate on rep gives rep_l, about 0.39 V above rep. The reading is (det - rep) + (rep_l - val), and a swing that moves a node's peak and valley alike cancels. On the transistor tank the reading over A is 0.719-0.725 in band 0 and 0.728-0.752 in band 15 at tt, against 0.668-0.833 before.
- **Valley reading bowed at low amplitude.** With the PMOS replica at four times the mean follower current, as on the NMOS side, the valley ratio rose from 0.70 at A = 0.8 V to 0.73 at 0.4 V. The PMOS followers sit at another inversion level, and three times the follower current (7.5 uA) keeps the sum within 0.7% from 0.4 to 1.1 V at tt.
- **Second-order common mode in band 15.** In band 15 the single-ended extremes exceed A by up to 15% at 0.46-0.56 V, so peak plus valley leaves a residue and band 15 reads 2-4% above band 0 at mid amplitude. Removing it needs a detector of outp - outn itself. It is inside the budget and left as it is.
- **Two references.** amp_reference feeds a second DAC from the same unit current. refp is rep plus Vp as before, and refn is rep_l less Vn, through 15.45 kOhm into a cascoded sink of 32 units, so the comparator weighs (det - rep) + (rep_l - val) against Vp + Vn, and det sits near refp and val near refn at the trip. A plain copy of the return sink at refn set Vn 11% high at code 0, because its drain sat 0.1-0.25 V above that of its diode, so the sink and its reference branch are cascoded from rep_l.
- **refp - refn holds rep - rep_l.** rep and rep_l still fall by 2-3 mV/ns at the first decision, and the first version missed the amp_enable rows with 1.68% at tt. Halving the detector's bias resistors halved the time constant of rep to about 13 ns, and 11 fF on refp balances the remaining lag (0.04-0.64% over the corners).
- **Comparator kicked its own inputs.** Probing the amplitude bench under mismatch just before each decision showed samples deciding low with det - rep 13-16 mV above refp - refn, while the comparator alone on ideal sources spread by 4.3 mV sigma. The latch sat directly on four input devices in triode, and their drains kicked det and refp apart by 20-30 mV in the direction of the decision under way. A static preamplifier now sits in front of the latch, with two NMOS pairs on equal 10 uA tails (inp against refp, refn against inn) into shared 45 kOhm loads. In a trip bench with six samples at tt the offset in the circuit fell from -21 to +29 mV to -4.1 to +6.2 mV. The tails must be equal, because the tank's common mode cancels only if the peak and valley readings carry the same weight.
- **Comparator tails floating while disabled.** With en low the preamplifier's tails were held only by leakage, and amp_enable stopped at ss with a vanishing time step at a clock edge. A weak diode on each tail gives them a path, at 0.26-0.35 uA while disabled.
- **Vanishing time step at 15 ns.** With the new blocks amp_enable at ss_1v14_125C stopped with a time step too small on the clock edge at 15 ns, at a 4 ps step. A 3.9 ps step removes it.
- **Reading centred on the sinusoid.** The reference was first scaled to trip at 98.5% on a sinusoidal tank, where the reading is 0.70-0.71 of A. On the transistor tank the reading is 2-5% higher, and the calibrations without mismatch at tt, ss and ff ended 0.5-7% low, at ff in band 0 with cal_fail at code 0 (0.479 V against 0.5 V). rf, rf_l and ro were raised by 3%.
- **Trip spread of the detection path.** The block bench benches/blocks/amp_trip.sp drives the tank nodes with a 6.4 GHz sinusoid through 10 Ohm a side, loaded by cml_div2, and finds the amplitude at which the comparator's decision changes by halving the interval six times. At code 11 and tt it tripped 3.05% above the target without mismatch and spread by 2.70% sigma over 30 fixed-seed samples. With mismatch in one block at a time (scratch copies with mm_ok=0 on the other blocks' devices, eight samples each), amp_reference gave 2.9%, the detector 0.75%, the comparator 0.63% and vref_bias 0.48%, and within amp_reference the V-to-I amplifier gave 1.8%, the valley sink mirror 1.1% and the peak return sink 0.46% (five samples each).
- **Degeneration scaled the V-to-I amplifier's mismatch.** With 51 kOhm between the pair's sources, load and tail mismatch reached the converted voltage as a current error over a small transconductance, about 0.31 V per unit of relative mismatch. The degeneration is now 25.5 kOhm, and pgate has 1.7 times the capacitance (xslow and a larger xkick) to keep the loop's crossover and the enable kick where they were.
- **Valley sink mirror.** A 2 um2 diode with 53 mV of degeneration set Vn, and its error also flowed into rep_l. It is now a 16-unit copy at 10 uA with a 4u/1u diode and 0.15 V of degeneration, which costs 5 uA.
- **Trip sigma after the change.** The same 30 samples at tt then spread by 2.07% sigma (2.70% before), with the nominal trip 0.75% lower, and with the reference's final resistors (below) by 1.98% (`make offset`, commit 03d22e2, schematic, trip from -0.7% to +8.3%). Combined with the tail step (2-5% of the amplitude, a uniform error of plus or minus half a step after centring, 0.58-1.44% sigma) the expected 3-sigma amplitude error is 6.2-7.4% by root-sum-square, against a design goal of 6%. The remaining reference terms (the amplifier's residual offset, the conversion devices and the peak DAC's sources) were not narrowed, and the detector and comparator were not enlarged (pending row amplitude_offset_goal).
- **Trip lower at the slow corner.** The trip follows vref times the step resistors over the reference resistor, divided by the detector's gain. On the sinusoidal tank the detector's gain is 0.7065 at tt, 0.7183 at ss and 0.6945 at ff and holds within 0.5% from -40 to 125 C at each process corner, while vref is 0.609, 0.592 and 0.594 V and falls about 0.84 mV/K. The comparator's offset at the trip was under 1 mV at every corner, so the headroom of its low pair (review finding D2) is not the cause at code 11. The trip sat 4.8% lower at ss than at tt and 0.7% lower at ff (scratch probes of amp_trip, commit 8021dce). rf and rf_l now end in about 7% of rsil (3100 against 170 ppm/K), which lifts the steps by about 200 ppm/K, and the sine-bench trip is +3.8% at tt, +0.4% at ss and +1.6% at ff (amp_trip, commit d0aec42). The 3.4% left is vref's peak at tt, which a term that rises steadily from ff through tt to ss can't cancel. A flatter vref would remove it (pending row vref_crossings).
- **Reference centred on the transistor tank.** The calibration reads about 2.2% below the sine bench's trip at tt, 0.5% at ss and 2.75% at ff, so the steps were raised by 1.7% in all to centre the calibrations' mean errors between the corners rather than to flatten the sine trip.
- **Comparator output slow near the trip at ss.** At ss cmp_out takes about 2 ns after the decision edge to cross half the supply when the input is small. The logic samples it 5 ns after the edge, so the IP is not affected, but amp_trip's post script reads it at 1.9 ns and disagreed with the deck's own search once (scratch run, commit 8021dce).

## Amplitude calibration bench

The amplitude bench (bench `amplitude` of signoff/coilclk.toml) runs one calibration a band on transistors: vref_bias, vco_core with its coil and the loop filter, peak_detector, amp_reference and comparator, with vctrl held at vref through the pump's hold switch and the logic co-simulated by d_cosim. The logic writes CTRL (manual band), BAND and AMP through its register port on a 4 GHz clock and calibrates from full scale as in the IP. The operating point is taken with det_en, the band, the amplitude code and the held tail code at the values calibration starts with, and the previous code is held for 3 ns in place of the IP's two logic cycles (Start settled at calibration's codes, below). From the step to full scale on, every cycle keeps the IP's timing. The bench stops 9 ns after cal_done, and scripts/amplitude_result.tcl averages the half peak-to-peak of every tank cycle from 4 ns after cal_done, at least 20 cycles, and prints error_pct against 0.5 V plus 0.4/15 V a code, the chosen tail code, the number of steps, cal_fail and the bench's hold of the previous code (held_ns). A calibration that ends in cal_fail is printed and then fails the run, so its row fails.

- **Tank started before calibration.** A bench that left the tank at its operating point until det_en, to save the time of the bias wait, still found it oscillating within 3 ns of time zero, when the logic's outputs take their reset values, with or without the first divider on the tank. The bench instead clocks the logic fast until calibration starts (it only counts cycles then), now at 4 GHz, so the reset, three register writes and the bias wait take 2 ns, and the comparator and logic run at 100 MHz from the full-scale step on.
- **Logic left in reset.** A reset pin low from time zero gives the co-simulated logic no falling edge, and with the first clock edge at 1 ns the logic was never reset (the same trap as in the loop benches, Logic). The reset pin now starts high and falls just after time zero.

- **Reading depended on band and amplitude.** With the peak-only detector (CI run of commit 681a367) the calibrated amplitude at code 11 ran from 6.3% high in band 1 to 5.9% low in band 15 at tt, and to 9.2% low at ss in band 15. At the lowest target (0.5 V) in band 0 it was 14.9% high at tt, 10.6% at ss and 17.7% at ff, while bands 14 and 15 read within 2%. The cause was the tank's common mode (Amplitude detection). With the peak and valley detector and the reference raised by 3%, every band at code 11 calibrates within -3.1% to +1.1% at tt, -6.1% to -2.7% at ss and -4.4% to +2.0% at ff, and the lowest target within -5.3% to +3.2% (amplitude bench, schematic, before the CI run of the commit that landed the detector). Part of the spread is the tail step itself, 2-5% of the amplitude, since the calibration keeps the lowest code that reads above the trip.
- **Mismatch moved the trip by about 5%.** With the peak-only detector and the old comparator, six fixed-seed mismatch samples at tt read from -2.5% to +12.7% in band 0 and from -9.3% to +5.2% in band 15, about 5% sigma of amplitude. Probing them showed the comparator's kick as the cause (Amplitude detection). With the preamplifier the same row reads -2.0% to +6.4% in band 0 and -6.8% to +3.8% in band 15. The draws differ from those of the first run, because the netlist changed.
- **Band switch terminals unsettled.** The bench writes the band 3 ns before calibration starts, so the terminals of cleared band bits start near vss and self-bias over hundreds of ns, during which the off switches conduct at the valleys and load the tank. With the terminals of band 0 started at 0.3 V or 0.5 V (scratch runs), the full-scale amplitude is 1.68 V at tt and 1.38 V at ss against 1.34 V and 1.19 V in the bench, while the amplitude at codes 22 and below moves by under 1%. The calibrated result barely depends on it, but the swing at full scale does. The sequencer now waits 1 us after every band change (Band switch settling at the calibrated code).
- **Full-scale swing.** The amplitude bench first started the terminals of cleared band bits near vss, so the off switches loaded the tank while they self-biased and hid most of the full-scale swing (1.34 V instead of 1.68 V in band 0 at tt). The bench now starts those terminals at their settled level by initial condition (0.34 V at ss, 0.39 V at tt and 0.43 V at ff, extrapolated from 160 ns runs at full scale in band 0 and good to about 30 mV), and the post script reads the largest voltage across the gate oxide and from drain to source of the cross-coupled pair, the varactor and the off band switches, during calibration and after it, and the time a calibration spends with any of them above 1.65 V. The kit's process specification (SG13G2 Process Specification, Section 2.1, NMOS) allows a gate-source voltage of 1.65 V at 125 C and gives a drain-source breakdown of at least 2.0 V. With the full-scale tail held for the whole 40 ns wait, band 0 at ff spent 14.4 ns above 1.65 V, with the pair at 1.94 V from drain to source (4.6 ns at tt and none at ss, amplitude bench before the logic change below, uncommitted runs). The logic now holds the tail at its previous code through the first two cycles of the wait and applies full scale only for the last two (20 ns), and at ff the worst band then spends 8.4 ns above 1.65 V. The project's row amplitude_overstress_time holds this to 50 ns a calibration at every corner. After calibration every device stays below 0.89 V at tt and 0.84 V at ff. Outside calibration the tail never runs at full scale. The band search counts at the code that the first calibration, in the reset band, ended on, so the exposure of a start is that of its calibrations, two or three of them, each with full scale for the last two cycles of its wait. The varactor reads 1.38 V at ff in the bench, where vctrl is held at vref; at 0.35 V on vctrl it reaches about 1.67 V.
- **Final code judged right after a coarse fall.** The fine pass took code c + 1 as final when c read low, but c + 1 could have read high only just after a fall of eight codes, while the detector still read about 1.9% high (ss band 1 ended at code 23, 6.1% low, CI run of commit ea03a99). The logic now steps back up to c + 1 after the low reading and judges it once more, which the detector follows fast because the tail rises by one code. A high reading keeps c + 1 and a low one takes c + 2. This costs one logic cycle a calibration. At ss the 16 bands then calibrated between -3.8% and -1.8% (mean -2.9%) against -6.1% to -2.7% before (amplitude bench, uncommitted runs on the logic of commit a363b98). benches/logic/calibration_tb.sv holds the cases, with three planted copies.
- **A one-code fall also reads slightly high.** In bands 2, 4 and 10 at ss a code read high after a one-code fall and low after a one-code rise, so the re-judgement took the code above. That code can be one that was never judged, one above the last coarse code. It is within one step of the trip.
- **Tank overshoot after the rise to full scale.** The tank rises 5-10% above its settled full-scale level for about 2 ns after the tail steps to full scale (ss band 0: 1.215 V peak, 1.148 V at the first decision), and the overstress time counts it.
- **Timestep too small at ff and ss.** With the switch terminals settled, the run at ff stopped with "timestep too small" near vref within 1 ns of the full-scale step at a 4 ps or 5 ps maximum step, whatever the solver and iteration limits. ff runs at 3 ps. With KLU and a 1 TOhm shunt the run at ss in band 5 stopped the same way at 13 ns, and Sparse runs it at 4 ps, so the bench keeps Sparse.
- **Where the amplitude bench's time goes.** A run at tt in band 9 took 169 CPU s, of which 0.4-0.6 s is the operating point. The register writes take 8% (0-9 ns), the wait before the first decision 34% (9-53 ns), the decisions 51% and the 9 ns after cal_done 7%. 87.5% of the time is device evaluation, the step sits at its 4 ps limit (32,075 steps) with 3.3 Newton iterations a step, and a 60 ns run took 71 s with every block, 25 s without the detector, reference and comparator and 50 s without the divider. The run's length is the IP's own sequence, and the step sets the figure (6 ps moved it 0.28%), so a third less CPU would need fewer device evaluations in the detection blocks or a shorter wait in the logic. The changes that landed (settled switch terminals, one more cycle a calibration, 3 ps at ff) make the bench slower, not faster (CPU by bench, below). The settled start of commit d2234f9 (Amplitude bench's start, below) reaches the full-scale step at 5 ns in place of 28 ns and cut the CPU of nine runs by 13.7% side by side.

## Amplitude bench's start

Of the 43 ns before the first decision, the old start of the amplitude bench spent 8 ns on the logic's reset, register writes and bias wait at 1 GHz, and 20 ns holding the previous tail code while the detection path settled from its disabled state. That settling is judged by the amp_enable bench (refp - refn within 1% of its settled value 35 ns after det_en). The bench now takes its operating point with det_en, the band, the amplitude code and the held tail code (23, the reset value of TAIL) at the values calibration starts with, set by initial condition on the logic's output pins. The reset, writes and bias wait run on 4 GHz edges (2 ns), and one more fast edge passes the first cycle of the hold. The tail steps to full scale at 5 ns and the first decision follows at 20 ns, against 28 ns and 43 ns before. The logic's reset still pulls det_en low for the first 2 ns. In the nine runs below the tank settled at the held code within 0.3% by 3 ns and within 0.1% by 3.5 ns.

From the full-scale step on, every cycle keeps the IP's timing, so the overstress time is still read over the whole time at full scale. scripts/amplitude_result.tcl finds calibration at the rise of det_en, because the first logic sample reads det_en high from the operating point. It prints the bench's hold (held_ns) and the largest device voltage during it (held_largest_v), and it charges the IP's whole 20 ns hold to overstress_ns if any device exceeds 1.65 V while the previous code is held. In the nine runs the held code reached at most 1.13 V (ff, band 0).

Bands 0, 8 and 15 at each corner were run with the old start (commit 83755f2), the new start (commit d2234f9) and a scratch deck with the new start but the detection path disabled at its operating point and the IP's 20 ns hold, so that det_en rises 35 ns before the first decision as in the IP. Each set of nine ran three at a time on a shared 8-core machine (amplitude bench, schematic).

| Corner | Band | Tail code | Amplitude (V) | Error (%) | Full-scale peak (V) | Overstress (ns) | CPU s |
|---|---|---|---|---|---|---|---|
| tt_1v20_27C | 0 | 16, 16, 16 | 0.8150, 0.8154, 0.8150 | +2.73, +2.79, +2.73 | 1.745, 1.754, 1.754 | 2.51, 2.81, 2.79 | 299, 246, 265 |
| tt_1v20_27C | 8 | 22, 22, 22 | 0.8008, 0.8013, 0.8009 | +0.94, +1.00, +0.96 | 1.529, 1.539, 1.539 | 0, 0, 0 | 264, 240, 246 |
| tt_1v20_27C | 15 | 27, 27, 27 | 0.7969, 0.7973, 0.7970 | +0.45, +0.49, +0.46 | 1.379, 1.387, 1.387 | 0, 0, 0 | 320, 264, 298 |
| ss_1v14_125C | 0 | 23, 23, 23 | 0.7855, 0.7859, 0.7856 | -0.98, -0.93, -0.97 | 1.438, 1.438, 1.437 | 0, 0, 0 | 274, 186, 249 |
| ss_1v14_125C | 8 | 36, 36, 36 | 0.7892, 0.7907, 0.7904 | -0.52, -0.34, -0.37 | 1.189, 1.208, 1.207 | 0, 0, 0 | 267, 208, 269 |
| ss_1v14_125C | 15 | 47, 46, 46 | 0.7997, 0.7918, 0.7914 | +0.80, -0.20, -0.24 | 1.042, 1.061, 1.061 | 0, 0, 0 | 199, 143, 201 |
| ff_1v26_m40C | 0 | 11, 11, 11 | 0.7928, 0.7932, 0.7929 | -0.07, -0.02, -0.06 | 1.921, 1.953, 1.954 | 8.44, 8.99, 8.94 | 471, 382, 421 |
| ff_1v26_m40C | 8 | 15, 15, 15 | 0.7940, 0.7944, 0.7940 | +0.09, +0.13, +0.09 | 1.756, 1.760, 1.760 | 1.67, 1.97, 1.88 | 365, 295, 335 |
| ff_1v26_m40C | 15 | 17, 17, 17 | 0.7748, 0.7750, 0.7748 | -2.34, -2.31, -2.34 | 1.606, 1.609, 1.610 | 0, 0, 0 | 488, 381, 441 |
| All | | | | | | | 2947, 2345, 2725 |

The settled path and the 3 ns hold change nothing that the bench reads. Against the scratch deck with the IP's hold, the new start chose the same code at all nine points, with the amplitude within 0.05%, the full-scale peak within 0.1% and the overstress time within 0.1 ns. Against the old start, eight of nine codes are the same and the amplitude is 0.03-0.19% higher, but at ss in band 15 the code fell from 47 to 46 (+0.80% to -0.20%), and the full-scale peak is up to 1.8% higher. Both come from the switch terminals, not from the hold. The old start had every band pin low at its operating point and ran the logic's reset band (8) for about 4 ns before the band write, so the terminals of bank 3 sat 30-70 mV away from their initial condition well into calibration (0.31-0.33 V against 0.36-0.38 V during calibration in band 0 at tt, and 15-80 mV above vss against vss in band 15 at ss). The new start holds the band at its operating point and applies the reset band for about 1.2 ns. The old start's decision at code 46 in band 15 at ss was within about 0.1% of the trip (det - val against refp - refn 0.1 ns before the decision edge), and the terminals' start moved the tank by about 2% at that decision. The higher full-scale peak raises the overstress time by 0.3-0.55 ns where there is any.

The 16 bands at tt with the new start (commit d2234f9) chose the same tail codes as the README's table from the CI run of commit 83755f2, with every error within 0.1 points of it (worst +3.25% in band 2 and mean +1.03%, against +3.2% and +0.98%). The overstress time was at most 2.81 ns (band 0), and the 16 runs took 3878 CPU s on the same loaded machine.

The runs at the lowest and highest targets at tt (0.5 V and 0.9 V in bands 0 and 15) chose the same codes with both starts (3, 11, 21 and 35), with errors 0.04-0.06 points higher (+1.68%, +3.72%, +2.07% and +1.21%). Of the mismatch samples in band 0 at tt, sample 1 chose code 15 with both starts (+1.84% and +1.90%, overstress 3.43 and 3.71 ns), and sample 2 fell from code 16 to 15 (+3.31% to +0.79%). The scratch deck with the IP's hold also chose 15 for sample 2 (+0.74%), so this too comes from the terminals' start. Samples 3 to 6, band 15's samples and the lowest and highest targets at ss and ff were not run with the new start.

The CPU column above comes from three batches run at different times on a machine shared with other runs, so it overstates the saving (-20.4%). The same nine runs were then repeated with the old and the new start side by side, each pair in the same three-worker pool at a load of about 4: the old start took 1790 CPU s (509, 431 and 850 s at tt, ss and ff) and the new one 1544 s (438, 391 and 715 s), 13.7% less, in line with the 13.4% less simulated time (1392 to 1205 ns). That is 27 s a run, or about 33 CPU minutes over the bench's 72 runs at this machine's speed. Scaled to the 161 CPU minutes of the bench in the CI run of commit 83755f2, it is about 22 minutes.

The rest of a run is the IP's sequence from the full-scale step: two cycles at full scale before the first decision, one decision a 10 ns logic cycle, and the 9 ns after cal_done that the reading needs. The tank needs about 3.5 ns to settle after its kick, so little is left before the step. The ff runs take about half of the CPU because they step at 3 ps (Timestep too small at ff and ss, above), and a 4 ps step reads the amplitude up to 0.1% differently, so it was not taken. A cut to about 40 minutes would need fewer device evaluations in the detection blocks, which the blocks' netlists set, so the bench stays short of it (pending row amplitude_run_cost).

## Dividers and output buffer

- **Converter sized for a 5 fF load.** The converter's last inverter (2 um NMOS) drove the TSPC clock input, about 20-25 fF with wiring, and the chain miscounted at ss (review finding L1). The last two stages are now 3u/6u and 8u/16u.
- **div4 divided by three at ss.** With about 45 fF on q (the div8 clock, the retime flop, the output buffer and the complement) the 3 um pull-down pair left q at 0.41 V after a 150 ps clock-high phase, so every third div2 edge was lost. The pair is now 8 um. Buffering q through two inverters also counted correctly but added 60 ps and broke the operating point at tt and ff.
- **A held CML divider starved the converter.** The first retimed release reset every stage, including cml_div2. The converter's AC-coupled, self-biased input then settled half a CML swing away from its running level, and after release the TSPC stage missed 0, 4 and 7 div2 edges at ff, tt and ss. A DC-coupled converter (NMOS followers into a PMOS pair) avoided that at tt but had no headroom for its tail at ss, so the CML divider and converter now run free and only the later stages are reset. The release is then quantised to a div2 edge, up to 312 ps.
- **div32 set itself on release at ff.** Asserting reset drives div16 high, which is a rising clock edge into div32, and the clock then stays high, so y discharged and q rose the moment reset was released. y is now held high in reset.
- **Retime onto div2 was corner-dependent.** At ss the div4 flop's output reached a second flop on div2 about 20 ps before the edge meant to take it, so fb was taken one div2 edge late there and on time at tt and ff. fb is retimed onto div4 only.
- **Highest band at ss.** At 7.06 GHz with the tail at full scale the ripple from div4 to fbr takes 546 ps against a 566 ps div4 period, so the retime flop misses its setup and the chain makes 5 count errors in 16 fb periods. With tail code 4 the CML output is only 0.19 V a side and the converter never crosses its threshold, so the chain stops. The lowest band and 6.4 GHz count right at every corner. This is open (pending row `divider_high_band_ss`).
- **Reset-to-one stages.** signoff loads only a cell's own subcircuit, so a second, reset-to-one subcircuit in cmos_div2.spice was unknown. Stages that start high are placed with q and qb swapped, and the complement inverter is as strong as q's.

## Divider release

The logic drops div_rst with hold and cp_en on one clk_logic edge. div_release samples div_rst on ref and releases chain_rst 78-147 ps after the next reference edge. chain_rst also holds both PFD flip-flops, so the releasing reference edge sets nothing, and the first pair the PFD sees is the next reference edge with the chain's first fb edge. That first fb edge must land within 200 ps of its reference edge at every corner (review findings L4 and P1). Three attempts are recorded below (benches/blocks/div_release.sp, schematic, the reference shifted to give different VCO phases at release).

| Attempt | Design | Worst first-pair error |
|---|---|---|
| 1 | whole chain reset, ripple to fb, no retime | +2740 ps (ss), +540 ps (tt), -669 ps (ff) |
| 2 | DC-coupled converter, fb retimed onto div2 | +602 ps (tt); the converter did not toggle at ss |
| 3 | CML divider and converter free, later stages reset, fb retimed onto div4 | -313 ps (ff); tt -183 to +25, ss -36 to +172, ff -313 to -105 |

With the CML divider running free the release is quantised to a div2 period (312 ps), and the delay from the releasing edge to fb spreads by about 280 ps between ss and ff, so the two together can't fit within 400 ps. Attempt 3 misses the bound at ff and stays in signoff/pending (`release_phase_error`). The next step is a replica of the feedback path's delay in the PFD's reference input, so that the corner spread cancels, or a CML reset that keeps the converter's input at its running level.
- **Starved tailed divider.** With a tail device under the clock pair, the tail sat at 0.1 V and the latches never regenerated. The clock devices are now the mirrored tails, rebiased from the iref diode.
- **Divider stuck balanced.** With weak latch gain the symmetric divider stayed balanced for 22 ns. 12u latch devices and 600 Ohm loads make it leave the balanced state within 0.5 ns.
- **Clock attenuation.** 24 fF coupling passed only half of the tank swing. 50 fF passes about 70%.
- **Output buffer tail in triode.** At 3.2 mA the tail sat at 0.11 V and gave 2.1 mA. The buffer uses 1.6 mA with 300 Ohm loads.
- **Converter short of the rails.** Two inverters reached only 79% of the rail at ss, and a third DC-coupled stage stuck at a rail. The converter is one four-stage chain whose first two stages are coupled and self-biased.

## Logic

- **Double clocking through the bridge.** adc_bridge with in_low below in_high passes an unknown state between the thresholds, and the logic saw two clock edges. Every bridge into the logic uses equal thresholds at half the supply.
- **Stale count result.** A count window left running could finish on the cycle a new trial starts and be taken as its result. Results that land with a new window request are dropped.
- **Release raced the first pair.** The sequencer released hold and the pump one logic cycle after div_rst fell. With the chain released on the next reference edge, the first fb edge came about 10 ns after div_rst fell, on the same edge at which the pump came on. hold and cp_en now change on the edge at which div_rst falls, and the PFD is held by chain_rst until the chain runs, so the pump is on and quiet for about 5 ns before the first pair. benches/logic/preset_tb.sv checks it, and a copy with the old timing fails it.
- **Full-scale start before a preset release.** The tail reset to full scale and changed to the preset code only at release. The tank then took tens of ns to settle, because the tail DAC's mirror gate (about 10 pF of gate on a 50 uA diode) is kicked when the legs switch, and the whole-loop run released with the amplitude still rising by 18%. The tail now follows its register from reset while the sequencer waits, and calibration still starts from full scale.
- **Logic never reset at ss.** A d_source that holds rst_n low from time zero gives the co-simulated logic no falling edge, so it is reset only by a clk_logic edge inside the pulse, which at ss came after rst_n rose. The benches' stimulus starts rst_n high, pulls it low at 0.5 ns and writes the registers from 25 ns, after the reset synchroniser has let go. A write at 10 ns was lost inside the synchroniser.
- **False cal_fail after a coarse step to code 0.** At ff_1v26_m40C in band 0 with the 0.5 V target, the coarse steps went from code 7 (0.69 V) to code 0 (0.48 V), and the decision 5 ns later still read 349 mV against a 344 mV reference, 4% above the settled reading, because the detector was still following the 30% fall. Code 0 reading high ended the calibration in cal_fail. A coarse step that stops at code 0 now starts the fine pass one code below the last coarse code that read high, so code 0 is judged after a single-code step. A calibration that never trips by code 0 still ends in cal_fail, seven cycles later.

- **Band change seen a cycle late.** The first wait after a band change compared the band with its value one cycle earlier, so the wait started a cycle late and came out a different length before a calibration than before a count. The next band is now computed in one place (band_next), and the wait's timer loads on the edge that changes the band. benches/logic/sequence_tb.sv checks the 100 cycles exactly.
- **Band wait in the transistor benches.** With the full 100-cycle wait the amplitude bench's manual calibration started about 97 cycles late, because the bench writes its band during its short bias wait (Icarus trace with the bench's clock and writes). That bench starts the switch terminals settled by initial condition, so its copy of the logic waits one cycle after a band change, as it waits 6 cycles for the bias. The wait of 1 us is about seven of the 100-150 ns time constants seen at full scale in band 0. It has not been measured at the calibrated amplitude on transistors.
- **A railed loop was never judged by count.** A running count window was judged only when the loop was already locked as it started, so a loop railed in the wrong band never locked, was never counted, and never searched again. Every window that starts in S_RUN now counts, the first after release too. While the loop acquires without slipping, its phase error stays within one reference period and moves a 512-cycle count by at most one edge.
- **Reset test missed the calibration.** With the band wait, a reset 12 cycles into a calibration fell in the wait instead. benches/logic/reset_tb.sv now waits for det_en before its reset in mid-calibration.
- **Icarus limits.** Icarus rejects a conditional between two enum constants in a nonblocking assignment without an explicit cast, so the logic uses if and else. It also does not run `always @*` at time zero, so a real value computed there stayed 0.0 in a testbench and a delay divided by it hung vvp with no output.

- **Band switch settling at the calibrated code.** The block bench band_settle (benches/blocks/band_settle.sp, `signoff sim benches/blocks.toml band_settle --corner tt_1v20_27C`, schematic, 370 CPU s) starts band 0 at tail code 23 with every switch terminal at vss, where the set bits held them. The tank runs at 7.1214 GHz and 0.9293 V after 100 ns, 7.1165 GHz and 0.9482 V after 500 ns, and 7.1164 GHz and 0.9522 V after 950 ns. After the logic's 1 us wait the frequency has settled to about 0.001% and the amplitude still rises by about 0.1% in 100 ns, well inside one count (0.2%) and one tail step (5%). The terminal of the largest bit is still rising at 0.11 V after 950 ns, far below the 0.39 V at which the amplitude bench starts it at tt (taken from full-scale runs). With the terminals lower, the off switches load the tank more at its valleys, so the bench's full-scale swing and overstress time read high, not low, and the calibrated amplitude moved by under 1% with the start level in earlier runs (Band switch terminals unsettled).

## Lock and recovery rules

Lock is declared after 128 logic cycles in a row without win_bad and lost after four in a row with it, or on a 512-cycle count more than two edges off. In automatic mode the sequence starts again from the calibration in band 8, without the bias wait, on any of three events while the loop runs: a count more than two edges off, a whole count window (512 logic cycles in a row) without lock, or two counts in a row off the same way. A search that ends in band 0 or 15 with the recount still more than half a step off stops, with the tail at its reset code (23), det_en low, hold high and cp_en low, until a register write. benches/logic/recovery_tb.sv checks each rule in Icarus, and tests/test_logic_recovery.tcl runs it on the design and on 13 planted patches in tests/faults/recovery, each caught by the checks of its own rule. With these rules the logic bench (`signoff sim signoff/coilclk.toml logic --corner tt_1v20_27C`, model, commit 86903ed, 289.8 CPU s) failed no check in its eight cases. Its loops locked 1.19-1.32 us after release, case 7 started its new search 337 logic cycles after the reference step, and the loop relocked 1.34 us after the phase step, with no new search.

- **Two counts off the same way.** A count is off when it reads anything but 512, both above or both below, so one edge is enough. A loop 0.25% beyond its band's reach counts 513 and 514 and starts a new search 883-1252 cycles after the reference step in recovery_tb, while still locked, depending on where in a window the step falls. A loop 0.095% beyond reach counts 511 and 512, which this rule can't see, and is caught by the window rule 575-576 cycles after the step, because it stays inside the lock window for only 56 cycles of every 526 and is never locked again.
- **Jitter at the sampling edge.** fb /2 is not reset, so after each release its rising edge lands either near a clk_logic rising edge, apart by the difference of the two dividers' paths, or half a cycle from it. Near it, the synchroniser can sample the Gray counter just before or just after a step, and a count reads 511, 512 or 513 at random. With the nine-cycle gap that the windows of a running loop used to leave between them, and each sample falling either way with equal odds, 513 then 513 would come about once in 16 pairs (by arithmetic) and restart a locked loop. The windows of a running loop now follow each other with no gap, so the errors of two counts add up to the phase moved over both, and two counts the same way would need a whole edge (10 ns) of movement. recovery_tb scatters the fb_div2 edges 20 ps either side of the sampling edge for 40 windows, and a copy with the old gap starts a search there.
- **Lock declared on a count.** Confirming lock with a count would hold locked low until the first count ends, 5.1-5.3 us after release, so the window rule would restart every start. Lock comes from win_bad alone, about 1.5 us after release in recovery_tb (130 cycles after win_bad clears, two of them in the synchroniser).
- **0.095% slip with 32 clean cycles.** With lock declared after 32 clean cycles the slip of 0.095% locks for about 28 cycles in every 526 and is unlocked for about 498 cycles at a time (by arithmetic), under the window, so neither rule caught it. A copy with 32 cycles (tests/faults/recovery/lock_cycles_32.patch) locks twice on the way and does not search within 1100 cycles.
- **Out-of-range stop and restart.** The stop is its own sequencer state (6), which STATUS bit 7 shows. Any register write leaves it for the wait, which is already over, so the sequence starts again in the mode and with the codes just written, and a reference that is still out of range stops again after one search. A reference 2.5 bands beyond band 15 or below band 0 stops after one search and stays stopped for 10000 cycles with no calibration or release.
- **Shifts lost in the test's oscillator.** The testbench's fb_div2 model cleared its one-off delay after each wait, so a delay set during the wait was lost and the count tests saw no shifted count. The delay is now taken before the wait. A scatter computed from an unsigned $urandom wrapped below zero and stalled fb_div2, so it is cast to int first.
- **Stale locked between cases.** A case that waited for lock right after a new search read the locked flag of the same edge and went on in the middle of the search. It now waits two edges first.
- **First window test overtaken.** Once the window rule came in, a loop railed in the wrong band was caught at 512 cycles whether or not the first count was judged, so the planted copy that ignores the first window passed sequence_tb. That case now holds win_bad clear, so that only the count can start the search, which it does 522 cycles after release.

### Reset test

The reset test (benches/logic/reset_tb.sv, run by scripts/logic_reset.tcl as the bench logic_reset) checks every output and every register for unknowns after the first clock edge of reset. Icarus takes the else branch of an unknown condition, so a register left out of reset can leave every output known, as cal_phase, search_bit, window_busy and wait_timer did. The script lists the registers from the Yosys netlist (read_slang, proc, the Q wires of every flop and latch) on every run, so a new register is checked without an edit, and a memory fails the run. tests/test_logic_reset.tcl compares that list with the names that Verilator's syntax tree shows written by a nonblocking assignment (49 of each). The testbench fails after 250 us, about 2.4 times its run.

- **A state register without reset hangs.** With state unknown the sequencer never leaves its wait, and the testbench waited for det_en for ever. The global timeout now ends the run, which the script turns into a failure that names the unknown registers.
- **Per-register checks were slow.** Checking 49 registers through a case function at every clock edge took the run from 3.4 to 12.5 CPU s. Each register now has a flag computed by a continuous assignment (the XOR reduction compared with x), and the testbench looks at them only when a flag is set.
- **fb_binary without reset.** The fb domain's counter unknown makes the counts unknown, and the run times out, naming fb_binary and the registers that follow it.

Every planted copy in tests/faults/reset is caught: cal_phase, search_bit, window_busy, wait_timer, tail, unlocked_timer, run_offset and clean_count by the count of unknown registers with the register named, state and fb_binary by the timeout with the register named, and a register added without a reset (lost_windows) by name.

## Logic bench

The logic bench fits its model in its own run from short transistor runs at tt (about 91-116 CPU s) and then runs eight cases of the co-simulated logic (about 60-80 CPU s).

- **No band-edge reference with the narrower step.** After the bank was scaled (Band overlap at slow and cold), the tt fit gave no reference in 195-205 MHz at which the four search trials end in a band that can't reach it, so case 3 had no reference and failed. It now falls back to a reference at which the fifth trial overrides a four-trial band that still reaches. The first fallback took 199.96 MHz, where the logic kept the four-trial band 8 and the model's emulation band 9 by a fraction of a count, so the fallback demands that the fifth trial win by 1.5 counts; at 199.56 MHz the loop locks in band 9 (logic bench at commit 5537aeb).
- **Cleared bank bits loaded the fit.** A tuning run that cleared bits from band 15 down read 0.69 V in band 1 at code 23, against 0.86 V when band 1 was reached by setting a bit from band 0, and the fitted bit weights came out 1.5:1. A freshly cleared bit's switch terminals start at vss and load the tank (Band switch settling at the calibrated code). The fit's runs now only set bits, and the weights come out 1.95-2.01:1.
- **One amplitude term is not enough.** 1/f^2 is not linear in the tank amplitude outside about 0.5-1.0 V, and the amplitude moves band 0 about 1.5 times as much as band 15. The fit uses only windows from 0.45 to 1.05 V, where the logic counts fb, and is then within 0.22% on its windows and 0.20% on band 9, which it never fits. It is off by up to 0.71% at full scale and 1.83% below 0.45 V, where the logic never counts. Two more terms (A^2 and band times A) would bring every window within 0.31%.
- **Lock window pairs shifted by a cycle.** The reference edge that released the chain came before the first fb edge, so the PFD paired each fb edge with the next reference edge and every pair was about 4 ns early, while the brackets still looked plausible. The releasing edge now follows the first fb edge, and every pair must show up and dn within 0.5 ns of their own inputs.
- **gmin stepping fails on the chain and window decks.** Both reached their operating point only by source stepping, after 5-8 s of failed gmin stepping. `.options gminsteps=0` gives the same operating point in 1.3-1.5 s.
- **The whole chain is expensive.** At a 3 ps step the core with its bias, detector gates and CML divider costs 0.55-0.75 CPU s a simulated ns, and with the whole chain 2.8. The chain deck therefore releases after one early reference edge and stops at the first fb edge. The lock window deck drives the real retime flop from pulse sources for div4 and fbr, which is the same gap as the pending row pfd_bench_drive.
- **Icarus time reversal on rejected steps.** d_cosim can't take back a time step, and a rejected step that held an input of the logic ran Icarus ahead of ngspice. The deck turns the truncation-error limit off (`xtrtol=1000`), allows 50 iterations a point, sets the logic's outputs 100 ps after the clock and puts a time point on every clk_logic edge. A time reversal that still happens makes the case fail.
- **fb edges a time step late.** At steps of 1-2 ns the bridge saw the crossings late. The model gives the time left to each edge, and a oneshot counts it out on its own breakpoint, to 1 ps. While hold is high a cheaper window gives fb at the first time point after each edge, because the logic only counts it then.
- **State turning at the divided frequency.** A quadrature state turning at the oscillator frequency over 32 was accurate only at steps of about 100 ps, about five times the cost. The model takes the nominal phase from a ramp of the time since release, which trapezoidal steps follow exactly, and turns the bounded quadrature state only at the offset from the nominal divided frequency, a few percent at most. That departs from the plan's wording, which asks for a state at the VCO frequency over 32.
- **Stiff pulls rang.** At long steps the hold pulls on the ramp and state rang under trapezoidal integration, the ramp did not reset and the first edge after release was missed. The ramp's charge is scaled by one less the held level, with a stiff algebraic pull, the state is pulled at 2/step, and the arming window opens one horizon before the edge. The hold switch is 1 kOhm, so that 2 ns steps damp rather than ring, against a few hundred Ohm in the IP.
- **Comparator read late.** The bridge on the amplitude updates only at time points. A time point is placed on each falling clk_logic edge, and the decision is taken 5 ps after it.
- **PFD stuck in reset.** A `d_and` with a 147 ps rise and 1 ps fall left its output high. It now has `inertial_delay=true`.
- **Slow expression tables, and a oneshot that tripled the iterations.** Expression-source tables took 2.5 s of a 6.6 s load, and `table2D` replaced them for the amplitude and pump. A moving oneshot input tripled the Newton iterations, so its time-left input is held at 0 outside the armed window.
- **Reference at 603 MHz.** `d_osc` clamped a negative frequency in its table. Its control voltage is now the offset from the nominal frequency.
- **Two calibrations read as one.** det_en stays high between calibrations with no band change between them, so the checks split calibrations at band or target changes.
- **`alter` with a computed value did nothing.** An `alter` whose value came from a `$&` expression left the source unchanged without an error. The control script's levels are written by the bench's Tcl.
- **No band move within the reference range.** With this bank no reference within 195-205 MHz leaves a count after calibration that is certain to move the band (at most about 3.6 edges off, against the move's threshold of 3). The recount case widens the reference in 10 MHz steps until the move is certain, at 215 MHz. A move that repeats for ever would need a band step of more than about 8 edges, and the largest step of this bank is about 6.3.

## Logic bench recovery cases

Cases 8 and 9 of the logic bench check the recovery rules around the model. The bench computes their references from its own fit. Case 8 locks at 200 MHz in band 8 and then steps the reference beyond the reach of band 8, which is 204.626 MHz at tt (calibrated tail 25, vctrl at the top of the fitted range, 1.0 V). The step is 0.18% beyond reach (204.994 MHz, the 205.0 MHz of the review), and a second run, case8_slow, steps 0.095% beyond (204.820 MHz), which slips a cycle about every 5 us. Case 9 runs a reference 2% above the reach of band 0 (234.10 MHz), and after a restart through CTRL one 2% below that of band 15 (178.73 MHz). Every limit is a number of logic cycles.

| Check | Limit |
|---|---|
| New search after the step | within 1200 logic cycles |
| New lock | in a lower band that reaches the reference at 0.35-0.85 V by the model, the tail the lowest code at target or one more |
| After the new lock | 1024 logic cycles with locked high, no hold, band change or calibration, and no cycle slip |
| Out-of-range stop | in band 0 or 15 within 4000 logic cycles of the sequence's first calibration |
| While stopped | STATUS read through the register port with bit 7 set and bit 0 clear, at the stop and 1200 logic cycles later, with no release, no code change and no calibration in between, the tail at 23, det_en low, hold high and cp_en low |

A cycle slip is read from the reference and fb edges. The fb edge nearest the first reference edge after the new lock is paired with it, and each later fb edge with the next reference edge, so a slip shows as a phase error that has moved by half a period or more.

- **The cases failed on the old rules.** With the logic of commit 83755f2 (32 clean cycles for lock, a new search only on a count more than two edges off) and the bench of commit f2ac5c8, both drift runs slipped at the rail until their limit of 11000 logic cycles, with no new search in the 7406-7412 logic cycles after the step. In each half of case 9 the loop was released once (one fall of hold and one div_rst pulse) and was searching again at the first STATUS read, which gave 0x52 with the band at 4 above band 0 and at 12 below band 15. The run failed 20 checks, four in each drift run (one of them the limit reached) and 12 in case 9. With the new rules (run of commit fbe9060) both drift runs searched again 521-522 logic cycles after the step, through the window rule, and locked in band 6 about 41 us after it. Case 9 stopped 3568 logic cycles after its first calibration above band 0 and 3758 after the restart below band 15.
- **Only the slow drift needs the 128-cycle lock.** A scratch copy of commit fbe9060 with lock declared after 32 clean cycles (tests/faults/recovery/lock_cycles_32.patch), running cases 8 and 8_slow alone, passed case 8, which searched again 981 logic cycles after the step, and failed case8_slow with no new search in the 7487 logic cycles after the step (four failed checks). The slip of 0.095% therefore needs its own run.
- **The next band is band 6.** At 204.99 MHz the new search chooses band 6, not band 7, as case 2 does at 205 MHz, because band 6 is the band nearest the reference with vctrl at vpreset. Band 6 reaches 204.99 MHz at 0.586 V and band 7 only at 0.799 V. The case therefore asks for a lower band that reaches the reference inside the window, and does not name the band.
- **A slipping loop is slow to simulate.** With vctrl above the fitted range (about 1.1 V, where the model's tuning is clamped at 1.0 V) the model ran at about 1.9 CPU s a simulated us, against about 0.3 in lock, and each drift run took 139 CPU s for 110 us on the old rules. The new rules end the slip within about 520 logic cycles, and each drift run then takes 45.5-48.7 CPU s (both on a machine shared with other runs), about half of it in the 1024 logic cycles watched after the new lock. The drift therefore starts 20 logic cycles after the first lock.
- **div_rst is low while the sequence counts.** The chain must run for the counts, so div_rst is high only after reset and for the one-cycle pulse of a release. Case 9 therefore judges a release by that pulse, the fall of hold and the rise of cp_en, and checks that hold stays high and cp_en low while stopped.
- **No certain band move within 195-205 MHz.** The count after calibration was computed from the fitted bands for every reference from 195 to 205 MHz on a 20 kHz grid, with vctrl at vpreset. On the tt fit the chosen band is at most 3.63 edges off (203.84 MHz, band 6) where the search keeps its band by at least half a count, against the 4.2 edges that make a move certain. The references further off (3.66-3.76 edges at 199.26-199.30 MHz in band 9, and 4.48 at 195.00 MHz in band 11) are where the search's counts tie with a neighbouring band's, which a run can settle either way, and case 7's run at 195 MHz chose band 10, which needs no move. On the fit at ff_1v26_m40C, taken from the bench's fit step at that corner, band 11 is 4.2-4.57 edges off at 198.70-198.84 MHz, again where the search is within half a count of band 10, and at most 3.96 edges off where it keeps its band. At ss_1v14_125C the fit step stopped at its chain deck, which saw no fb edge after chain_rst fell, so no ss fit was tried. Case 4 therefore stays at 215 MHz.

## Model and measurement

- **Oscillator ran slow under trap.** The behavioural oscillator ran 0.13% slow at 50 steps a cycle. A parameter `step`, set to the transient's maximum step, corrects its frequency.
- **Waveform file too large.** Writing every time point gave 98 MB. Decks resample onto a fixed grid before writing the edges.
- **Feedback edge a time step late.** The first behavioural divider squared the state through an adc_bridge, which sees a crossing only at the next time point, so the locked phase error alternated between -41 and -16 ps at a 25 ps step. fb is now an analog edge computed in Verilog-A from the bounded state, with the chain's delay applied as a rotation of the state and a tanh edge at the chain's measured rise time, driven through 500 Ohm. The locked phase error then spreads by 0.9-1.6 ps over 40 cycles. The step control still does not shorten its steps through the fb edge (about 48 ps a step), so the static phase error of the settling run is good to several ps only.
- **First fb edge more than a period after release.** The chain's release delay less its steady delay came to 5.1 ns, and a free-running phase can only give a first edge within one period. The model's fb is held low until a quarter period before its first edge, in the middle of a low phase.
- **Model released early.** In the settling run chain_rst drives only the PFD, so it falls 9-16 ps earlier after its reference edge than in the chain deck. The pre-run measures that difference and adds it to the model's release delay, which brought the model's first edge within 0.2 ps of the transistor chain's at tt.
- **Files written into the project root.** ngspice wrote its wrdata files where it was started. The loop bench runs each deck from its own folder with the kit's start-up file.
- **Names.** `$code.txt` in a wrdata name is read as a variable, and `edge` is a reserved word in OpenVAF.
- **More capacitance on vctrl than the model's C2.** The loop bench measures 0.36-0.41 pF on vctrl from the pump, filter and wiring and 0.14-0.20 pF of varactor, 0.56 pF in total at every corner against the 0.48 pF that the filter was sized for. The model bench refits the pole and the phase margin with the total that it measures at each point (Model bench).
- **Started in lock, but not at vctrl for 6.4 GHz.** Until release the pump's hold switch pulls vctrl to vref, so the ten-cycle run starts with the filter's C1 at the 6.4 GHz voltage and C2 near vref, and the oscillator runs 0.6-0.9% slow before release. The run prints that frequency, so a model run can start from it.
- **Wrong-sign cycle at ff.** In the ten-cycle run at ff a cycle with fb 21 ps late read -14 fC. The reading sums C1 v(zero) and the total on vctrl times v(vctrl), with C1 at its typical value (the ff corner's MIM is about 10% lower) and the total measured at the 6.4 GHz control voltage. In these cycles vctrl swings by 0.25 V over the varactor's nonlinear capacitance and about 70 fC a cycle flows through R, so a few percent of error in either capacitance moves the reading by more than the 10 fC of the pulse. With C1 at -10% the cycle still reads -10 fC. The next step is a reading from the pump's switch currents. After the tail DAC's follower was added (Oscillator), the CI run of commit 681a367 read no cycle of the wrong sign at any corner, so the row is met. The reading is unchanged, and its error at ff is as large as before.
- **make loop stopped after a lock.** The whole-loop configuration included the locked limits, so `signoff sim` also judged model_agreement, which no run prints yet, and exited 1 after the loop had locked. benches/whole_loop.toml now holds the locked corners and only the rows the run measures, and tests/test_whole_loop_config.tcl holds them to their originals. scripts/whole_loop.sh follows the bench's log while it runs, so each deck and its CPU seconds show on the console.
- **Aliased lock plots.** vctrl was written every 1.0-1.05 ns, which aliased the pump's 300 ps pulse into dips every 50 ns and an apparent 40 mV ripple. The plots now draw vctrl averaged over each reference cycle, from its integral over every time step (settling run) or over the 10 ps table (whole run), with the ripple of the locked cycles beside it.
- **Tank ripple on vctrl.** On the whole transistor deck the varactors put a ripple at twice the tank frequency on vctrl, 77 mV peak to peak within a cycle against 22 mV after averaging over one tank period (make loop, tt, commit 01c1d54). The settling run, whose varactor is a plain capacitor, shows 26 mV.
- **PFD bench load.** The pfd bench loaded the PFD's outputs with 10 fF estimates. It now drives the charge pump, biased from vref_bias, into the loop filter. The PFD is 14-29 ps faster, because the pump loads only up and dn, and the window edges move out by 12-37 ps; the lock-window rows are met as before. The bench's operating point now converges only through ngspice's transient fallback in each of its 24 transients, which brings it to 5-6 CPU minutes a corner against half a minute before.

## Model bench

The model bench fits the loop at its corner in about 125 CPU s and estimates the jitter in about 80 CPU s (runs of `signoff sim signoff/coilclk.toml model` at each corner).

- **Amplitude table read low in the higher bands.** The logic fit's table is measured with the tail stepped down within one run. It read band 15 at code 32 as 0.81 V at tt, where a run held at that code settles at 0.845 V, so the codes picked from it landed 3-5% above the target. Each band's table value is now scaled by the ratio that the bit run measures at the reset code (1.039 in band 15 at tt, 1.088 at ss). The cause within the stepped run is not found, and the logic bench's own model still uses the unscaled table.
- **Dead-zone errors placed on one side.** The first run put every phase error about 56 ps early, because the probe's offset had the wrong sign. It is now the intended less the measured error, as in the logic fit's window runs.
- **Chain deck stopped before the first fb edge at ss.** The logic fit's stop, set at tt, came 7 ps before the first fb edge at ss, where the release delay is 5.07 ns. The chain deck now takes an overrun, 1.5 ns in the model bench and 0.2 ns in the logic bench as before.
- **Charge alternating between cycles.** ref and fb also clock the clk_logic and fb/2 dividers, whose state alternates each cycle, so the net charge alternated by up to 1.3 fC at one phase error and read as a 2.9 ps dead zone at tt. A term of alternating sign is fitted and removed, and the dead zone reads 0 ps at every corner.
- **Pump gain near lock above Icp.** Near zero error the net charge grows 1.5-1.9 times faster with the phase error than the DC current gives (0.64 fC/ps against 0.42 at tt). The PFD's pulse-width difference follows the error one to one, so the excess comes from the pump's switches within the short pulses. The margin is computed with both gains and the row takes the lower.
- **Coarse step in the dead-zone run.** A 25 ps maximum step shifted the edge readings by about 1.5 ps and showed a false 3 ps dead zone at ss. The run uses 10 ps.
- **The filter with the pump is not a plain R, C1, C2.** The pump's replica input (100 kOhm and 1 pF) and its amplifier sit on vctrl, so over 100 kHz-200 MHz the three-element fit misses by up to 8.7%. Over 1-50 MHz, where the margin is decided, it fits within 1.1-1.2%, with R 7.58 kOhm against 8.09 kOhm for the filter alone at tt and C1 20.2 pF against 19.0 pF.
- **Large initial kick failed.** A 0.8 V differential start stopped the band run with "timestep too small" at 86 ps. The runs start from the logic fit's 0.1 V kick, which settles within 1% by 1.5 ns.
- **Phase kept moving after a kick.** The tank's phase moves for about 2 ns after a kick while the amplitude recovers (time constant 0.33-0.45 ns), and reading it 0.6 ns after the kick gave a sensitivity several percent low. The recovery is fitted as an exponential together with the step.
- **Rising and falling crossings not symmetric.** They sit about 8 fs apart, and without an offset term the recovery's time constant fitted equally well from 0.37 to 0.67 ns and the rms sensitivity moved by 13%. With the term the residual is about 0.1 fs rms.
- **CML divider started late.** In the symmetric kick deck the CML divider stayed balanced until about 3.5 ns at ss, and its start moved the tank frequency by 0.025% and spoiled the first kick (the double kick read 2.2 times). The divider starts from an initial condition, and the step fails when the double kick reads more than 10% of the rms sensitivity off the others.
- **Operating point of the noise decks at ff.** An initial condition on the tank nodes forced a large coil current. The tank now starts from a 0.3 pC charge kick, and the edge deck needs `rshunt` of 10 GOhm (1e12 was not enough).
- **Kicks drifted across the cycle.** Kicks timed from the edge deck's frequency drifted 0.05% against the 200-step run and left a 0.69 rad gap in the sweep at ss. The kick times take the trapezoidal correction, the first phase is repeated at the end, and a gap of up to three kick steps is allowed.
- **Double kick near a zero of the sensitivity.** The double kick can land where the sensitivity crosses zero, so its ratio read 0.84 at ff. Its deviation is judged in percent of the rms sensitivity.
- **Feedback net that did not switch.** A data source on the retime flop, and later div8 as its data, left the fb net idle at ss or the PFD under-armed in the edge deck. The deck runs the whole divider chain for 2.3 reference periods, and a path net that does not switch fails the step.
- **ngspice's noise output.** `wrdata` repeats the frequency column and some part names, and the kit resistor's part names hold spaces, so the reader joins words and keeps the first of repeated names. A one-point noise sweep makes only the spectrum plot, so `setplot noise1` follows `destroy all`. With `.options sparse` the kit's OSDI devices give per-device contributions that add up exactly to `onoise_spectrum`.
- **Slow drift after each kick.** The phase drifts by 0.5-0.7 fs a ns for more than 10 ns after each kick, for a cause not found. It acts below about 1 MHz, where the loop suppresses the oscillator, and is left out of the sensitivity.

## Model against the ten transistor cycles

- **Pump from its DC currents.** With the DC currents and the logic fit's PFD delays the model corrected too slowly, 46.6% at tt, 9.4% at ss and 12.5% at ff. The pump's switch gates trail the PFD's outputs by 130-170 ps with the up side slower, and PFD and pump pairs deliver 510-576 uA a ps with -15 to -21 ps of skew. The model's pump is now scaled and skewed to a pairs run of the transistor PFD and pump over the range the ten cycles cover.
- **Replica branch on vctrl.** About 0.65 uA flows after each pulse, which is the pump's output capacitance following vctrl as it relaxes, and C2 already holds it. Modelling the replica branch made tt worse (51.3%).
- **First pair read after the bridge.** The model's first pair was 1.5 ps off, from the bridge's 1 ps delay and up to one 1 ps step. fb is read at its own analog crossing, and the start phase is set along the filter's relaxation, which puts the first pair within 0.01 ps.
- **Oscillator drift in the ten-cycle run.** Once the pump started, the transistor oscillator ran 1.9-3.1 MHz below the frequency that its tuning curve gives at the same vctrl, so the model fell behind by about 1 ps a cycle at tt (19.7%). The ten-cycle run's logic outputs are low through the operating point, and the band and tail codes reach the pins only after the 1 ns power-on pulse. At a still vctrl the tank then falls by about 2.5 MHz over the ten cycles at tt (3.3 at ss, 0.6 at ff) on a time constant of about 45 ns, and the same block started with its codes set from the operating point does not drift. A run of the whole deck with cp_en tied low drifted 2.3 MHz with vctrl still to 0.1 mV. Step 4 now runs the core, bias, pump and filter under the same logic and stimulus with the pump idle, and the model's oscillator follows the measured drift: 8.1% at tt, 5.7% at ss and 3.6% at ff (3.0% before, because the model's fb already came late there).
- **The hold switch is not the cause.** With the pump idle, opening the hold switch moves the tank by about -0.4 MHz at equal vctrl in band 8 (-0.2 MHz in band 9). It opens with div_rst, 4.8 ns before release and before the window that anchors the model, which holds most of it.
- **Model started from the run it was judged against.** The model's tuning curve was moved so that its mean frequency before release equalled the ten-cycle run's, so `model_frequency_offset_pct` was zero by construction, and a 1 MHz error in that frequency would have moved pair 12 by about 3.5 ps at tt. The model now takes its frequency, vctrl and zero node before release from the drift run, and the ten-cycle run's frequency is only printed against it (`model_deck_offset_mhz`).
- **Drift run at a coarser step and without the tank's loads.** The drift run stepped at 4 ps against the ten-cycle run's 3 ps, and trapezoidal integration runs a tank slow by (omega h)^2/12, about 6 MHz more at 4 ps. It also held only the CML divider and peak detector on the tank, without the converter, the output buffer, the divider chain, the amplitude reference and the comparator, while 1 fF a side moves the tank by about 2.6 MHz. It now holds every block of the IP but the PFD at the ten-cycle run's own step, which both decks take from one setting, and the ten-cycle run's tank runs +0.045 MHz from the drift run's before release at tt (+0.019 at ss, +0.002 at ff). Scratch runs of the drift deck at ss at the 3 ps step (commit 4838ee8, schematic), against the bench's ten-cycle run, show which loads mattered: with only the CML divider and the detector the ten-cycle run read 1.33 MHz below the drift run, and with every stage but the output buffer 0.53 MHz below, so the output buffer's load on the CML divider's outputs alone moves the tank by about 0.55 MHz.
- **Drift run cost.** With every stage on the tank at a 3 ps step the drift run costs nearly as much as the ten-cycle run itself (0.98, 0.87 and 0.80 of its CPU at tt, ss and ff in the same bench runs), about 165-200 CPU s at the CPU rate of the CI runs against 54-61 s before. With it the loop bench comes to about 9.6-10.0 CPU minutes a corner at that rate, above its 9.5-minute line in the plan. Three cheaper drift runs were tried and each moves the anchor past the 0.5 MHz mark: the earlier light set at 3 ps (0.28 of the ten-cycle run's CPU, 1.33 MHz off at ss), every stage but the output buffer (about a quarter cheaper than the whole set, 0.53 MHz off at ss), and any larger step, which runs the tank slow by (omega h)^2/12, 6 MHz more at 4 ps than at 3 ps.
- **Comparison ended before the step response.** The ten cycles end 60 ns after release, and at tt the worst pair is the last, with the transistors' overshoot still growing (+12.5 ps against +7.5 ps in the model). The bench now prints both overshoots and says when the worst pair or an overshoot is at the last pair compared, and `make loop-model` compares the model with the whole transistor run of `make loop` (Behavioural loop model, Model against the whole transistor run).
- **Whole run against the model.** `make loop-model` runs the model, fitted at tt, against the 99 pairs of the whole transistor run. The largest difference is 4.9 ps at pair 26, 3.3% of the 150.2 ps first pair, the overshoots past the final error are 19.4 ps on transistors and 21.5 ps in the model, and the final errors 17.6 and 18.0 ps. The model returns from its undershoot more slowly, by up to 4.9 ps over pairs 20-35. The pump's replica memory, which the model leaves out, can account for no more than that, so it is not added. The time to stay within 20 ps reads 30 ns against 110 ns, only because the model's undershoot passes the window by 1.5 ps.
- **Pump-related remainder.** With the pump running, the tank at tt sits a further 0.7-1.7 MHz below the curve and the drift over the cycles, most right after each pump pulse. Block runs of the core on the IP's pump and filter with the transistors' pulse sequence reproduce only part of it, and the model leaves it out.
- **Concurrent runs of one bench.** A second run of the same bench needs its own `--out`, and a script edited while a bench runs changes that run, because step 3 runs it as its own process.

## Phase margin

- **Wrapped phase.** The margin was taken as 180 degrees plus the angle of the complex open-loop gain, which numpy returns within -180 to 180 degrees. Once the delay's lag takes the phase at the crossover past -180 degrees, the margin reads near 360 instead of just below zero. With the tt fits (316 MHz/V, 418 uA, C1 20.2 pF, C2 0.578 pF, 3.06 ns) and R cut to 100 Ohm it read 359.1 degrees for a margin of -0.9, and the row would have passed it. The phase is now summed from its terms, checked against the angle modulo 360 degrees, and a margin outside -180 to 180 degrees fails (model/README.md, Open-loop gain and phase margin). The drawn loop is nowhere near the wrap, so phase_margin_deg is unchanged by the fix: 62.46, 62.14 and 57.56 degrees at tt, ss and ff, before and after (model bench at commits 83755f2 and 8fef027, schematic).
- **Known answers at the fitted loop.** With those fits and 3 kOhm, 300 Ohm and 100 Ohm, `loop.py` and a separate sum of the terms both give 41.0, 2.3 and -0.9 degrees. The design review (Review of the logic and model landings) quotes 39.6, 1.9 and -1.1, which the same equations give within 0.15 degrees with C1 at 19.0 pF, the drawn capacitor alone, instead of the 20.2 pF fitted with the pump attached. The tests hold the sums at 20.2 pF.
- **Charge gain from one control voltage.** The pump's charge gain near lock was measured at the 6.4 GHz voltage only and applied at every lockable point. Dead-zone runs at the window's ends give 0.436 and 0.723 fC/ps at 0.35 and 0.85 V against 0.645 at 0.588 V at tt, and 0.594 and 0.974 against 0.915 at 0.685 V at ff (scratch runs from the model bench's own decks at commit 83755f2, schematic). Each run adds 6-11% to the bench's CPU, so by their share of these runs both ends would take the 201 and 209 CPU s of the CI run of commit 684a0e1 at tt and ff to about 232 and 250, past the bench's 4 CPU minutes. Only 0.85 V is run, where the gain stands furthest above Icp (1.8 times at tt, 2.1 at ff), and each point takes the nearer of the two gains. This lowers the margins of the points nearer 0.85 V by 0.6-1.1 degrees at tt and leaves the worst point unchanged at every corner (model bench at commit 8fef027, schematic). At the low end the lock point's gain stays above the measured one, which at tt reads those margins up to 2 degrees lower than the low end's gain would.
- **Table of one gain.** `margins.txt` listed each band's worst margin with the DC current, while the row judged the lower of the two gains, so the table's worst (62.88 degrees at tt) was not the row's (62.46). It now lists every lockable point with the lower margin, the gain that set it and both margins.
