Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and saw only the requirements and the plan. Each finding below was shown by a worked case, and the plan was fixed before the blocks were designed. No requirement was eased. A second reading of the plan found four more cases (S1 to S4), which are handled in the same way.

Where a finding is covered by a bench that comes in a later release, the last column names the row of ``signoff/pending`` that holds it until then.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - R1
     - serious
     - The NMOS-only core gives (2/pi) I Rp. At the slow corner in band 0 (loaded Rp about 240 Ohm) a 3.4 mA full scale reaches only 0.52 V against a 0.8 V target, and at the fast corner in band 15 the smallest code was a 7.4% step.
     - Fixed leg plus a 6-bit DAC of 0.1 mA, target range 0.5-0.9 V, coarse-then-fine step-down of at most 16 steps. The fixed leg is 1.3 mA after S4.
     - The amplitude bench (``signoff/coilclk.toml``, bench ``amplitude``): calibration from full scale on transistors with the logic co-simulated, in every band at every corner, with mismatch samples in bands 0 and 15 and the lowest and highest targets in bands 0 and 15 (rows ``amplitude_accuracy``, ``amplitude_accuracy_mismatch``, ``amplitude_accuracy_low_target``, ``amplitude_accuracy_high_target``). It prints the chosen tail code and the number of steps.
   * - R2
     - serious
     - A four-trial binary band search at vctrl 0.6 V can end one band off, where the varactor can't reach the target, so the loop never locks.
     - A fifth trial on the neighbouring band, keeping the count nearest the expected one, and a recount after calibration.
     - Logic bench case 3, a reference at which the fifth trial overrides the four-trial band. With the bank of C1 at tt no reference in 195-205 MHz leaves the four-trial band out of reach, so the case takes one at which the fifth trial wins by at least 1.5 counts (199.56 MHz: four trials end in band 8, the loop locks in band 9, logic bench at commit 5537aeb). Rows ``logic_bench`` and ``logic_cases``.
   * - R3
     - serious
     - A pump current from the constant-gm core moves Icp R by 1.3 to 1.8 times at the slow corner, so phase margin falls to 41-51 degrees.
     - Icp is vref over an rppd matched to the filter resistor (iref_cp of the bias block).
     - Bias block bench (iref_cp against vref and rppd). The model bench (``signoff/coilclk.toml``, bench ``model``) fits the pump current and the filter resistor at every corner, prints their product (icp_r_v) and the phase margin at every lockable point of every band (row ``phase_margin``).
   * - R4
     - serious
     - The varactor and pump add about 0.17 pF to C2 through vctrl, which pulls the pole down and the margin to 53 degrees at tt.
     - C2 is the total on vctrl. The drawn C2 is what remains after the varactor, pump and wiring.
     - The model bench fits R, C1 and C2 from the filter's AC impedance with the idle pump attached, adds the varactor's large-signal capacitance from each band's run at its calibrated code, and computes every margin with that total (c2_total_pf; row ``phase_margin``).
   * - R5
     - serious
     - The LDO reference and amplitude ladder followed vdd, so the LDO output could leave 0.90-1.00 V and the amplitude target moved 5% with the supply.
     - The bias block has a MOS-only reference (vref), the LDO regulates from it, and the ladder runs on vref over a matched rppd.
     - Bias block bench (vref over corners). LDO rows: ``ldo``.
   * - R6
     - serious
     - Lock from count windows takes 2.56 us, and a loop slipping one band off still reads locked.
     - Lock from a phase window on the PFD (win_bad, 128 clean logic cycles since review finding B4, 32 before). lock_time_ns is measured on the phase-error waveform.
     - pfd bench (win_bad early and late). Loop bench (lock_time_ns from the edges of ref and fb). Logic bench case 7: a reference step from 195 to 205 MHz drops locked and the loop relocks in another band after a new search, and a 2 ns phase step drops it through win_bad and the loop relocks with no new search.
   * - R7
     - serious
     - Weak-inversion source followers read below the peak by a term that a replica at the same current does not cancel, -4% to +5.3% over temperature.
     - Replica biased at about 7 times the follower current, and the ladder stacked on rep.
     - Amplitude block bench (det - rep against half the amplitude at three corners). The amplitude bench reads the calibrated tank amplitude in every band at every corner, the extremes of the temperature range included (rows ``amplitude_accuracy`` and ``amplitude_accuracy_mismatch``).
   * - R8
     - serious
     - The CPU table summed to 275 minutes and showing lock with the slow detector needed 3.2 us of transistor loop.
     - Faster lock detection, a short transistor run, and the per-step cost measured in the first release.
     - The loop bench takes the specification's two runs at every corner and prints each step's CPU seconds: at tt about 3.5 CPU minutes of block fits, 5 of settling run and 12.5 of ten transistor cycles, 21 minutes in all (20.6 at ss). The whole transistor loop at tt, from preset codes to lock and 100 reference cycles, is ``make loop`` outside CI: 61 CPU minutes for 596 simulated ns, locked in 213.6 ns (design notes, Whole transistor loop at tt).
   * - R9
     - minor
     - A new amplitude target written after calibration never took effect, and one written during the step-down moved the threshold mid-sweep.
     - Target and band writes go to a shadow register, and a change reruns the calibration.
     - Logic bench case 6 (target and band writes during a sequence and after lock), rows ``logic_bench`` and ``logic_cases``. benches/logic/sequence_tb.sv in Icarus.
   * - R10
     - minor
     - Band search could start before the LDO's filtered reference settled.
     - The sequencer waits 6400 logic cycles after enabling the bias and LDO.
     - Logic bench case 1 (no code changes for 6404 logic cycles after reset), rows ``logic_bench`` and ``logic_cases``.
   * - R11
     - minor
     - A comparator fired by the logic's own clock edge changes cmp_out inside the clock tree's insertion delay.
     - The comparator fires on the falling edge of clk_logic.
     - Loop bench at tt outside CI, whose first calibration failed for another cause (design notes). Flow slack: ``coilclk:spec:logic_setup_slack``.
   * - R12
     - minor
     - A preset phase error over 275 ps slews C2 out of the window, and a VCO bench at 30 steps a cycle read 0.37% fast.
     - Preset phase error at most 200 ps, 50 steps a cycle wherever a frequency feeds the model, and the varactor connection fixed.
     - Loop bench (phase error at release printed). VCO bench at 50 steps a cycle.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - S1
     - serious
     - A sampler clocked by ref delayed 500 ps sees only a late feedback edge. With fb 2 ns early, dn has reset before the sample, so a loop slipping with an early feedback reads locked.
     - A second flip-flop, clocked by fb delayed about 500 ps, samples dn. win_bad combines both samples.
     - The pfd bench in the sign-off configuration, with goals on win_bad for fb 1 ns early and 1 ns late (set) and 400 ps either way (clear), at every corner.
   * - S2
     - serious
     - A band chosen at -40 C, locked near the top of the window, needs about 0.12 V more control voltage at 125 C, which the window does not have.
     - Not built yet. The drift must be budgeted against the varactor span, and a bench must choose codes at one temperature extreme and hold lock at the other.
     - ``coilclk:spec:lock_every_corner`` and the pending row ``temperature_drift``.
   * - S3
     - serious
     - After calibration the band may be moved by one. Either the new band is never calibrated, or calibration and recount can alternate for ever between two bands.
     - After a move, calibrate once in the new band, then release hold with no further move.
     - Logic bench case 4 (a move from band 2 to band 3 after the count, one more calibration and no second move). With this bank no reference within 195-205 MHz makes the move certain, so the case runs at 215 MHz.
   * - S4
     - serious
     - At the fast corner in band 15 with a 0.5 V target, code 0 may still be above the target. The plan then set cal_fail with the tail at full scale, driving the tank far above its range.
     - The logic stays at code 0 with cal_fail set, and the fixed tail leg is 1.3 mA.
     - Logic bench case 5 (an amplitude that never trips by code 0 ends with cal_fail and the tail at 0). Amplitude bench at 0.5 V and 0.9 V: ``coilclk:spec:amplitude_accuracy``.

Review of the first transistor cuts
-----------------------------------

Every netlist and bench of the first landing was read as a PLL designer would read it, and three faults were shown with short runs at the slow corner. The other two were found by reading and arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - L1
     - serious
     - At the slow corner the feedback chain miscounts from 6.4 GHz, because the converter's last inverter was sized for a 5 fF flip-flop clock and drives the TSPC clock input (20-25 fF). The block benches loaded it with 5 fF and drove the TSPC stage from an ideal source, so they passed.
     - The converter's last two stages are sized for the TSPC clock input and the retime flop, and the div4 stage's pull-down pair for its 45 fF load. Every divider block bench drives each stage from its real predecessor and loads it with its real successor.
     - benches/blocks/divider_chain.sp (the VCO core from vref_bias driving the whole chain, lowest band at 0.35 V and highest band at 0.85 V): no count error at tt and ff, nor at ss in the lowest band. At ss in the highest band (7.06 GHz) the chain still miscounts: pending row ``divider_high_band_ss``. Loop bench ten-cycle run at every corner (row loop_cycle_counts). Dividers bench: ``coilclk:spec:divider_counts``.
   * - L2
     - serious
     - Under the real load at the slow corner the PFD's up lags upb by 114 ps and dn lags dnb by 73 ps. The idle-side switch opens before the main one closes and the sink draws charge from vctrl, a static phase error of 50-65 ps.
     - Each switch pair is driven from one PFD output through an inverter on one side and an always-on transmission gate on the other, gated with cp_en. The dn pair's gates cross within 7 ps at every corner. The up pair's are still 34-62 ps apart at mid-rail, so the repair is partial.
     - benches/blocks/pump_release.sp (gate skew, open-loop static offset -4.8, +2.8 and -11.6 ps at tt, ss and ff). The pump bench driven by the PFD: ``coilclk:spec:static_phase_error``, ``coilclk:spec:static_phase_error_mismatch`` and ``coilclk:spec:reference_spur``.
   * - L3
     - serious
     - cp_en cut every leg of the pump, so releasing hold and cp_en together at the slow corner put +55, +85 and +38 fC into the filter in the first three cycles, about 0.5 ns of phase error.
     - The current legs stay on. cp_en gates only the switches through the NANDs of the switch drivers, so both currents flow through the idle branch while it is low.
     - benches/blocks/pump_release.sp, hold and cp_en released together with aligned inputs: at most 5.3, 2.3 and 8.5 fC a cycle over the first 20 cycles at tt, ss and ff, the steady offset of the aligned pump (was +55, +85 and +38 fC in the first three cycles at ss). The loop bench's settling run and ten-cycle run release through the same path at every corner.
   * - L4
     - serious
     - div_rst reached only the two CMOS stages, so the first fb edge after release landed anywhere within one div8 period plus the path delay.
     - The whole chain is reset, and its release is retimed by a flop clocked by ref (see P1).
     - benches/blocks/div_release.sp at three corners and three VCO phases: -183 to +25 ps at tt, -36 to +172 ps at ss and -313 to -105 ps at ff, so the 200 ps bound is missed at ff after three recorded attempts (design notes, Divider release): pending row ``release_phase_error``. Both loop runs release through this path and print the first pair's error.
   * - L5
     - serious
     - The vco bench fed the tail DAC an ideal 50 uA, while the IP's unit is vref over rppd, about 43 uA at the slow corner, so every slow-corner oscillator figure was 14% too strong.
     - Every bench that holds the VCO core feeds it from vref_bias.
     - The vco, tail_preset, divider_chain and div_release benches and every loop bench deck feed the core from vref_bias. The vco bench's coverage and overlap rows hold at tt, ss and ff with it.

Review of the changed plan
--------------------------

The plan changed after the first landing, so the specification and the changed plan were read again, by a review with no part in the change, and cases were worked by arithmetic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - P1
     - serious
     - Holding the PFD until the first fb edge leaves the next ref edge 0-5 ns away, and a release at a clk_logic edge puts the first fb edge 0.5-0.65 ns after its ref edge.
     - div_release, a flop clocked by ref, releases the chain and holds the PFD, so the releasing reference edge sets nothing and the first pair the PFD sees is the next reference edge with the chain's first fb edge. The logic releases hold and the pump on the edge at which div_rst falls.
     - benches/blocks/div_release.sp (the PFD never fires on the releasing edge at any corner). benches/logic/preset_tb.sv (hold and cp_en change with div_rst). The bound itself: pending row ``release_phase_error``.
   * - P2
     - serious
     - A behavioural oscillator that loads vctrl with nothing moves the ripple pole from about 47 MHz to 74-88 MHz, so the settling run's filter is neither the IP's nor the model's.
     - The behavioural oscillator loads vctrl with the varactor capacitance measured at the corner, and the loop bench prints the total on vctrl against the model's C2.
     - Loop bench step 1 measures the varactor's capacitance on vctrl and the settling run loads vctrl with it; the bench prints c_vctrl_total_pf, 0.56 pF at every corner against the model's 0.48 pF. The model bench computes the margin with the total that it measures (row ``phase_margin``).
   * - P3
     - serious
     - Over ten reference cycles a fractional frequency offset r adds about r x 20 ns of phase error, so a model fitted at another time step than the transistor deck would be judged on the step, not the loop.
     - The transistor deck prints the oscillator frequency before release, so the model can start from it.
     - The loop bench's ten-cycle run prints f_before_release_ghz, and its step 4 starts the model at that frequency and prints model_error_pct with model_frequency_offset_pct beside it (row ``model_agreement``).
   * - P4
     - serious
     - The amplitude run as sequenced is about 350 ns, so 60 runs take 360-420 CPU minutes and CI about 70 minutes.
     - Start the tank near full scale by initial condition, compare once the path has settled, and step once a logic cycle where the detector allows.
     - The amplitude bench takes its operating point with the detection path enabled at calibration's codes, runs the logic's reset, register writes and bias wait on a 4 GHz clock (2 ns), holds the previous code for 3 ns, and from the full-scale step on keeps the IP's timing: the first decision 15 ns after the step, one step a logic cycle. The path's own settling after det_en, 35 ns from a disabled state, is judged by the amp_enable bench. Side by side on nine runs (bands 0, 8 and 15 at every corner) this start is 13.7% cheaper than the earlier one (43 ns to the first decision, writes at 1 GHz) with the same codes at eight of the nine points (design notes, Amplitude bench's start), and the bench prints each run's CPU seconds. The pending row amplitude_run_cost holds the rest of the saving that the plan asks.
   * - P5
     - serious
     - A MOS reference with first-order compensation alone still carries the process threshold shift, several percent of 0.6 V, while vref must hold about 2.3%.
     - A threshold-cancelling MOS reference with a compensated temperature slope.
     - Not built yet: pending rows ``vref_crossings`` and ``temperature_drift``.

Review of the release changes
-----------------------------

The divider reset, the release timing, the pump's enable, the preset release and the loop bench's two runs changed the plan again, so the specification and a description of these changes were read by a review with no part in them, which worked cases by arithmetic and a linear loop model (Icp 400 uA, R 8 kOhm, C1 19 pF, C2 0.5 pF, 250 MHz/V).

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - serious
     - The measured first-pair errors at ff are -313, -209 and -105 ps at three VCO phases 104 ps apart, so an unsampled phase reaches about -417 ps. A 300 ps first pair moves 120 fC, vctrl falls to about 0.32 V (0.22 V from -417 ps), and the error stays above 250 ps for up to 20 cycles with the pump out of compliance. The settling run starts every corner from 150 ps, so CI never runs that case.
     - Not fixed yet. The spread needs the CML divider's reset back or a replica of the feedback delay in the PFD's reference input (design notes, Divider release).
     - Pending rows ``release_phase_error`` and ``release_worst_case`` (a settling run from the worst measured release error, printing the lowest vctrl).
   * - C2
     - serious
     - chain_rst falls at an arbitrary phase of the free-running div2. If a div2 rise reaches the div4 stage as its reset is removed, a runt can reach one later stage and not another, and the first fb edge comes 624 ps or 1.25 ns late (568 fC at ss).
     - Not fixed yet. Retime the dividers' copy of chain_rst on the falling edge of div2, keep the reference-timed copy for the PFD, and centre the start state again.
     - Pending row ``release_runt`` (the release bench stepping chain_rst across one div2 period in 10 ps steps). The three phases run so far show no outlier.
   * - C3
     - serious
     - The ten-cycle run starts from the IP's own release error, which crosses zero at tt, and a 5 ps error moves 2 fC against 1.2 fC of pump mismatch, so the sign check can pass or fail with the tank's phase.
     - Partly met: cycles within 2 ps count as neither sign, and in the runs so far every cycle was 20-200 ps off because the oscillator runs 0.6-0.9% slow until release. Steps of +150 ps and then -300 ps are not built yet.
     - Loop bench rows loop_correction_sign and loop_sign_cycles_checked at every corner. Pending row ``loop_sign_cases``.
   * - C4
     - serious
     - The preset bit ended the bias wait, so a write at the second logic cycle released at about 40 ns, with vref (8 us filter) near zero and no oscillator.
     - Every mode now waits BIAS_WAIT logic cycles (6400) before using the oscillator. The transistor benches, whose bias starts settled from the operating point, compile the logic with a wait of 4 cycles, which the Makefile states.
     - benches/logic/preset_tb.sv (held through the wait), and a planted copy that skips the wait fails it.
   * - C5
     - serious
     - A tail write while running re-released the loop: hold pulled vctrl to vpreset and the new first pair could be 400 ps off, for a change the loop could have tracked. An amplitude write did the same for nothing.
     - In preset mode a tail write applies while running and an amplitude write waits. A band write releases again. locked is cleared whenever the sequencer is not running, so it falls on a new release.
     - benches/logic/preset_tb.sv: tail, amplitude and band writes while running.
   * - C6
     - minor
     - The reset tail code 23 gives about 0.94 V at ff, above the 0.9 V range, with node peaks near 1.47 V while the sequencer waits.
     - Not changed: 23 is the code for 0.8 V at tt, which the lock rows preset, and calibration starts from full scale (1.74 V peaks at ff) in any case. The peak devices see is for the amplitude work.
     - ``coilclk:spec:amplitude_accuracy`` and the design notes (Oscillator).
   * - C7
     - minor
     - A sampler at ref + 500 ps never sees an early feedback edge.
     - Already built: a second sampler clocked by fb delayed about 500 ps samples dn (S1).
     - pfd bench rows lock_window_early and lock_window_late at every corner.
   * - C8
     - minor
     - The plan's loop table does not match the filter as built.
     - The filter is 8.1 kOhm, 19 pF and 0.48 pF, sized for the 320 MHz/V at the calibrated amplitude (design notes, Departures from the plan). The loop bench measures 0.56 pF in total on vctrl.
     - The model bench, row ``phase_margin``, with the total on vctrl that it measures.
   * - C9
     - minor
     - The ten-cycle run's pre-release part and a second run for the sign cases would take the loop bench to about 22 CPU minutes a corner.
     - Measured: the loop bench takes about 21 CPU minutes a corner with the ten-cycle run (tt 21.0, ss 20.6).
     - The loop bench prints total_cpu_s at every corner.

Review of the amplitude detection change
----------------------------------------

The peak and valley detector, the second reference DAC on rep_l and the comparator's preamplifier changed three blocks of the plan and their ports, so the specification and a description of the change were read by a review with no part in it, which worked cases by arithmetic. Where the review assumed a figure that the design does not have, the fix column gives the design's figure and the run that shows it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - D1
     - serious
     - The programmed amplitude is proportional to 18.75 plus the code, and a DAC of 17 units plus the code is 4.6% high at code 15 when it is right at code 0.
     - Not needed: ro carries all 32 units of the peak DAC and adds about 1.8 units to Vp, so Vp + Vn follows the code with an offset near 18.75 units. On a sinusoidal tank the trip sat at 98.5% of the target at codes 0, 11 and 15 (amp_path, tt).
     - Rows ``amplitude_accuracy_low_target`` and ``amplitude_accuracy_high_target`` (codes 0 and 15, bands 0 and 15, every corner).
   * - D2
     - serious
     - At ss_1v14_125C and code 15, refn sits near 0.40 V, so the preamplifier pair that compares refn with val keeps only about 0.05 V across its tail source at the trip, its gm falls, and the valley reading loses weight. The review also feared too little headroom for the PMOS replica's pull-up and the NMOS followers.
     - Partly shown sound: vdd_vco - rep_l is 0.20 V at tt, ss and ff (operating point), and det - vdd_vco leaves 0.26 V at the highest trip. The tail of the low pair is not fixed. At the highest target the calibration at ss ended 6.0% and 6.3% low in bands 0 and 15 before the reference was raised by 3%.
     - Row ``amplitude_accuracy_high_target`` at ss_1v14_125C. Own pending row ``comparator_tail_headroom``.
   * - D3
     - serious
     - Peak plus valley cancels only the first-order part of an even-order common-mode swing. A swing of 16% of A in quadrature with the extremes would leave up to 16%.
     - Measured on the transistor tank: the reading over A is 0.719-0.725 in band 0 and 0.728-0.752 in band 15 at tt, so the residue is 2-4% in band 15 (design notes, Amplitude detection). A detector of outp - outn itself is not built.
     - Row ``amplitude_accuracy`` in all 16 bands at every corner.
   * - D4
     - serious
     - The review's brief gave a 50 uA tail step, with which the full scale cannot reach the targets, and with a 0.1 mA step one step is 5.9% of the lowest target at ff in band 15.
     - The tail DAC has a 0.1 mA step (7.6 mA full scale, design notes, Departures from the plan), and the brief was wrong. One step is 4-5% of the amplitude at the lowest codes, which the rows at the lowest target include.
     - Rows ``amplitude_accuracy_low_target`` and ``amplitude_accuracy`` print the chosen code.
   * - D5
     - serious
     - Two follower-to-replica pairs and a 4 mV comparator give about 7 mV of offset sigma, or 6% of amplitude at 3 sigma at the lowest target.
     - The preamplifier cut the comparator's offset in the circuit from -21 to +29 mV to -4.1 to +6.2 mV over six samples. The followers were not enlarged. With mismatch the calibration at code 11 spreads from -2.0% to +6.4% in band 0 and from -6.8% to +3.8% in band 15 at tt.
     - Row ``amplitude_accuracy_mismatch``. The lowest target has no mismatch row.
   * - D6
     - minor
     - The detector's gain is given as 0.72 and the reference assumes 0.70, which puts the trip 4% low.
     - The reference was scaled on the sinusoidal stand-in, and the calibrations at every corner ended 0.5-7% low. rf, rf_l and ro were raised by 3%.
     - Row ``amplitude_accuracy``.
   * - D7
     - minor
     - Settling from the disabled state within the 35 ns before the first decision is not shown.
     - refp - refn is within 0.7% of its settled value at the first decision at every corner, whether the code was set at the operating point or written while disabled.
     - amp_enable rows at every corner.
   * - D8
     - minor
     - The PMOS followers' gate bias is not stated, and a MOS resistor there would rectify at full scale, where the gates go below vss.
     - The gates are biased from rep through 25.5 kOhm of rppd.
     - circuits/peak_detector.spice.
   * - D9
     - minor
     - After a coarse step the detector still reads high 5 ns later, so a coarse decision near the trip can pass.
     - Shown at ff in band 0 at the lowest target, where a coarse step to code 0 read 4% high and ended in cal_fail. A coarse step that stops at code 0 now leads into the fine pass (design notes, Logic). A false high elsewhere in the coarse pass costs only fine steps.
     - Row ``amplitude_accuracy_low_target`` at ff_1v26_m40C.
   * - D10
     - minor
     - Full scale drives the tank nodes to about 1.85 V during every calibration.
     - Not changed. The design notes give the peaks and their duration (Amplitude calibration bench).
     - Design notes, Full-scale swing.

Review of the amplitude landing
-------------------------------

After the loop locked in CI at every corner and the calibration worked on transistors in every band, the netlists, benches, waveforms and documents of that landing were read side by side by reviewers with no part in them: the amplitude path, the loop with its release, and whether the figures and sign-off were true. The README's first command was also run from a fresh clone. Each finding was shown by a short run at one corner or by reading and arithmetic from the CI run of that landing.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - A1
     - serious
     - The ten-cycle run read each cycle's charge as C1 v(zero) plus the total on vctrl times v(vctrl). The varactor's ripple at twice the tank frequency (12.6 GHz, about 14 mV peak) moved a reading by up to 8 fC against about 4 fC for a cycle 10 ps from lock, and the capacitance terms outweighed the pump's 0.4 fC a ps. The wrong-sign cycle at tt lay between zero and the loop's locked error, where a down charge is right, and the same reader counted 84 wrong signs in 92 locked cycles of the whole transistor loop.
     - The bench integrates the pump's own output current through a 0 V probe in a bench-side copy of the top level, reads one pump pulse a cycle with the ends averaged over a tank period, finds the locked error where a straight line through charge against phase error crosses zero, and judges each sign about it outside a 3 ps dead band (design notes, Charge read from the capacitors).
     - tests/test_loop_cycles.tcl: a known answer, a 12.6 GHz, 30 mV peak-to-peak ripple on vctrl with its current, a locked error of +10 ps with a cycle at +4 ps drawing down charge, and missing or garbled tables. Row ``loop_correction_sign`` at every corner (loop bench). ``make loop`` prints the whole run's figure.
   * - A2
     - serious
     - With settled band switch terminals the full-scale tail at ff in band 0 gives 1.73 V differential, 1.75 V from drain to source and 1.73 V from drain to gate on the pair, above the kit's 1.65 V rating (SG13G2 Process Specification, Section 2.1). The amplitude bench started the terminals unsettled, which hid it (1.46 V).
     - The bench starts the terminals settled by initial condition and prints the largest oxide and drain-source voltages of the pair, the varactor and the off switches during and after calibration, and the time above 1.65 V. The logic applies full scale only for the last two cycles of the wait before the first decision (20 ns instead of 40 ns). The band search runs at the code that calibration found in the reset band, so a start spends at most 20 ns at full scale in each of its two or three calibrations (design notes, Full-scale swing).
     - Project row ``amplitude_overstress_time`` (at most 50 ns a calibration, every band at every corner, amplitude bench). The search code is checked by benches/logic/sequence_tb.sv in Icarus and by the logic bench's cold-start case.
   * - A3
     - serious
     - Every band at ss calibrated 2.7-6.1% low. The comparator decides 5 ns after each tail step, the detector still reads about 1.9% high after a coarse fall, and the final code was taken on that reading.
     - The logic steps back up one code after the fine pass reads low and judges that code again, at one more cycle a calibration. The trip point followed vref, which is highest at tt, over a detector gain that moves with process, so ss tripped 4.8% below tt on a sinusoidal tank. rf and rf_l now end in a silicided part that raises the steps by about 200 ppm/K, and the steps were raised by 1.7% to centre the calibration on the transistor tank (design notes, Final code judged right after a coarse fall, and Trip lower at the slow corner).
     - benches/logic/calibration_tb.sv with three planted copies (tests/test_logic_calibration.tcl). The amplitude bench at every corner, with the mean signed error of the 16 bands printed a corner after the sign-off run (scripts/amplitude_mean.tcl).
   * - A4
     - serious
     - The six mismatch samples spread about one tail step a sigma, so a few parts in a hundred would miss 12%.
     - The amplitude reference's V-to-I amplifier and valley sink mirror, found by mismatch on one block and one group at a time, were resized. The trip sigma fell from 2.70% to 1.98% over 30 samples at tt, an expected 3-sigma amplitude error of 6.2-7.4% against a 6% goal (design notes, Trip spread of the detection path).
     - The amp_trip block bench with 30 samples at tt, outside CI (`make offset`). Row ``amplitude_accuracy_mismatch``. Pending row ``amplitude_offset_goal``.
   * - A5
     - serious
     - The README's loop figures named a CI run from before the peak and valley detector entered the loop bench, and the lock plots drew vctrl written every 1.0-1.05 ns, which aliased the pump's 300 ps pulse into dips every 50 ns and an apparent 40 mV ripple. A pending reason was untrue of the run it stood beside.
     - Every figure in the README names the CI run of the commit it comes from or its own older run. The plots draw vctrl averaged over each reference cycle with the locked ripple beside it. Pending reasons were rewritten from the final run.
     - tests/test_cycle_average.tcl. README results against the CI run of the landed code.
   * - A6
     - serious
     - The pfd bench loaded the PFD with 10 fF estimates although the charge pump exists.
     - The pfd bench drives the charge pump, biased from vref_bias, into the loop filter.
     - The four lock-window rows at every corner (pfd bench).
   * - A7
     - serious
     - ``make loop`` exited 1 after the loop had locked, because the whole-loop configuration held model_agreement, which no run prints yet, and it printed nothing while it ran.
     - The whole-loop configuration holds the locked corners and only the rows the run measures, a test holds them to their originals, and the make target follows the bench's log, so each deck shows with its CPU seconds as it runs.
     - tests/test_whole_loop_config.tcl. ``make loop`` from a fresh clone, recorded in the README.

Review of the logic and model landings
--------------------------------------

After the logic bench and the model bench landed, the logic, the model and their benches were read by reviewers with no part in them, who worked cases by arithmetic and with short runs of the model and of the logic in Icarus.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - B1
     - serious
     - The phase margin was 180 degrees plus the angle of G, which wraps into -180 to 180 degrees. With the tt fits (316 MHz/V, 418 uA, C1 20.2 pF, C2 0.578 pF, 3.06 ns of loop delay) and R cut to 100 Ohm it read 359.1 degrees where the margin is -0.9, and the row passed it.
     - The phase is summed from its terms (two integrators, the filter's zero and pole, the delay) and checked against the angle of G modulo 360 degrees. A margin outside -180 to 180 degrees, or a loop value that is not a positive finite number, fails (design notes, Phase margin).
     - tests/test_loop.tcl: 3 kOhm, 300 Ohm and 100 Ohm at those fits give 41.0, 2.3 and -0.9 degrees, and a phase past -360 degrees and garbled values fail. tests/test_model_fit.tcl: the same through ``phase_margin.py``, the negative margin taken as the worst, and a negative, non-numeric or infinite capacitance and a missing field fail. Row ``phase_margin`` at every corner, and the planted fault tests/faults/filter_resistor_length.patch.
   * - B2
     - serious
     - The model compared with the ten transistor cycles moved its tuning curve so that its mean frequency before release equalled the transistor deck's, so only the drift run's shape reached the model and ``model_frequency_offset_pct`` was zero by construction. A 1 MHz error moves pair 12 by 3.5 ps at tt, 5.7 points of the 20% row. The drift run stepped at 4 ps against the deck's 3 ps, about 6 MHz slow, and lacked the converter, output buffer, divider chain, amplitude reference and comparator.
     - The model takes its frequency, vctrl and zero node before release from the drift run, which holds every block of the IP but the PFD at the deck's own step, and the deck's frequency before release less the drift run's is printed as ``model_deck_offset_mhz`` and ``model_deck_offset_pct``, with 0.5 MHz as the mark of a missing load (design notes, Model started from the run it was judged against).
     - Loop bench step 4 at every corner (row ``model_agreement``): 8.1%, 5.8% and 3.6% at tt, ss and ff, with the deck's frequency 0.045, 0.019 and 0.002 MHz above the drift run's (schematic, commits e09a636 and 4838ee8). tests/test_loop_model.tcl: the window frequency and start state of a tank run and the frequency offset, with garbled and short inputs.
   * - B3
     - serious
     - The comparison ends 60 ns after release, while the loop settles over hundreds of ns. At tt the worst pair is the last, +12.5 ps on transistors against +7.5 ps in the model.
     - The bench prints both overshoots over the pairs compared and says when the worst pair or an overshoot is at the last pair. ``make loop-model`` runs the model, fitted at tt, against the whole transistor run of ``make loop`` and prints overshoot, settling to 20 ps and final error of both, and the largest difference over the run.
     - Loop bench step 4 (``model_overshoot_transistors_ps``, ``model_overshoot_model_ps``, ``model_worst_pair_last``). ``make loop-model`` at commit 4838ee8 against ``make loop``, recorded in Behavioural loop model, Model against the whole transistor run: 3.3% of a 150.2 ps first pair over 99 pairs, overshoots of 19.4 ps on transistors and 21.5 ps in the model past their final errors of 17.6 and 18.0 ps. tests/test_loop_model.tcl: overshoot, settling, the last-pair flag and the target's missing input.
   * - B4
     - serious
     - A loop a little beyond its band's reach never searched again. A count had to be more than 2 edges off in 512 logic cycles (0.39-0.59%), and a loss through win_bad alone was left to the loop. Locked at 200 MHz in band 8 and then given 205.0 MHz (band 8 reaches 204.63), the model slipped 21 cycles in 60 us with vctrl at the rail and locked rising 22 times. In Icarus, 0.25% and 0.375% beyond reach stayed in S_RUN for 208 us, and a later reading found that a slip of 0.095% (counts of 511 and 512, 0.56 us of every 5.26 us inside the lock window) escaped the first proposed fix.
     - Lock is declared after 128 clean logic cycles (1.28 us). In automatic mode a new search starts after a whole count window (512 logic cycles) in a row without lock while the loop runs, or after two counts in a row off the same way by any amount. The count windows of a running loop follow each other with no gap, so jitter at the sampling edge can't make two counts off the same way (design notes, Lock and recovery rules).
     - benches/logic/recovery_tb.sv in Icarus (tests/test_logic_recovery.tcl): lock after 128 clean cycles and not after 127, a new search 512 cycles after lock is lost or after a release that never locks, none after shorter losses, a new search on two counts above and on two below, none on one count off or on two off opposite ways or on jitter at the sampling edge for 40 windows, and 0.095%, 0.25% and 0.375% beyond reach each searching again and locking in the next band. Six planted patches, each caught by its rule's checks. Logic bench case 8 (locked at 200 MHz in band 8, then the reference stepped 0.18% beyond band 8's reach by the bench's own fit, and in a second run 0.095% beyond it): a new search within 1200 logic cycles of the step, lock in a lower band that reaches the reference inside the window, and 1024 logic cycles of held lock with no cycle slip and no new search. Rows ``logic_bench`` and ``logic_cases``.
   * - B5
     - serious
     - A reference outside every band made the automatic mode search, calibrate and release every 43 us for ever, resetting the divider chain and stepping the tail to full scale twice each time, while STATUS read calibrated and not locked.
     - A search that ends in band 0 or 15 with the recount more than half a step off stops in a state of its own, with STATUS bit 7 set, the tail at its reset code, det_en low, hold high and cp_en low. Any register write starts the sequence again.
     - recovery_tb: references 2.5 bands beyond band 15 and below band 0 stop after one search with bit 7 set and stay stopped for 10000 cycles, a write starts one more search, and a restart in range locks with bit 7 clear. Five planted patches, each caught. Logic bench case 9 (references 2% above band 0's reach and, after a CTRL restart, 2% below band 15's): the search stops in band 0 and in band 15 within 4000 logic cycles of its first calibration, STATUS read through the register port shows bit 7 without locked, and for 1200 more logic cycles there is no release, no code change and no calibration, with the tail at 23, det_en low, hold high and cp_en low. Rows ``logic_bench`` and ``logic_cases``.
   * - B6
     - serious
     - benches/blocks/pump_release.sp fed ref and fb through two identical ref_buffers and read the lock error as +5.8, -1.7 and +12.2 ps at tt, ss and ff, where the pairs run with the IP's retime flop in the fb path nulls at +21.0, +17.4 and +15.3 ps and the whole transistor loop settles at 17.7 ps.
     - The pump bench drives ref through ref_buffer and fb through the retime flop, each from its real predecessor, and reads the error where the charge nulls.
     - Not built yet. The pump bench comes in the next release, and until then the rows ``static_phase_error``, ``static_phase_error_mismatch`` and ``reference_spur`` and the rows pfd_bench_drive and pump_pairs_drive stand in ``signoff/pending``.
   * - B7
     - serious
     - The project's row amplitude_overstress_time allows 50 ns a calibration above 1.65 V, which the kit's ratings do not provide for (SG13G2 Process Specification, Section 2.1). At ff the pair reaches 1.95 V drain-source and 1.73 V drain-gate during calibration, and no row bounds the peak. The design notes said the band search runs at full scale.
     - The design notes now say that the search counts at the reset band's calibrated code (Amplitude calibration bench, Full-scale swing). The peak bound, with rows of the project's own on the peak oxide and drain-source voltage, comes with the release that closes the corners.
     - Not built yet. Until then the amplitude bench prints the largest device voltages and holds the time row ``amplitude_overstress_time``.
   * - B8
     - moderate
     - The reset test saw only the outputs. With the reset of cal_phase, search_bit, window_busy or wait_timer removed it read no unknown output, because Icarus takes the else branch of an unknown condition, and a copy without the reset of state hung at a wait with no timeout.
     - scripts/logic_reset.tcl lists every register from the Yosys netlist on each run, and the testbench checks each one for unknowns as well as the outputs. The testbench fails after 250 us.
     - Row ``logic_reset_registers`` (bench ``logic_reset``). tests/test_logic_reset.tcl compares the register list with Verilator's reading of the source and runs eleven planted copies (tests/faults/reset), with the reset of cal_phase, search_bit, window_busy, wait_timer, state, tail, unlocked_timer, run_offset, clean_count or fb_binary removed, or a register added without one. Each is caught, state and fb_binary by the timeout.
   * - B9
     - minor
     - The TAIL register read back the tail in use, not the preset written, so a read-modify-write stored the calibrated code.
     - TAIL reads back the value written, and address 8 reads the tail in use.
     - recovery_tb with two planted patches (TAIL reading the tail in use, address 8 reading the register).
   * - B10
     - minor
     - margins.txt tabulated each band's worst margin with the pump's DC current, while the row judges the lower of that and the margin with the charge gain near lock. The charge gain was measured at one point (band 8, 0.588 V at tt) and applied to all 66 lockable points.
     - margins.txt lists every lockable point with the lower margin, the gain that set it and both margins. The charge gain is also measured at 0.85 V, where it stands furthest above Icp, and each point takes the nearer of the two; the spread is printed. Both window ends would take the model bench past its 4 CPU minutes at ff (design notes, Phase margin).
     - tests/test_model_fit.tcl (the lower margin in both orders of the two gains, the nearest gain, and unequal, empty, mismatched or garbled lists failing). Model bench at every corner: margins.txt, ``pump_gain_0v85_fc_per_ps`` and ``pump_gain_spread_pct``.
   * - B11
     - minor
     - The pending reason pfd_bench_cost quoted 6.6-7.1 CPU minutes a corner where the last CI runs took 3.6-4.1.
     - The reason quotes the CI run of the final commit.
     - ``signoff/pending``, row pfd_bench_cost.
   * - B12
     - minor
     - At the crossings vref moves +24.8% (ss, -40 C) and -21.5% (ff, 125 C), so the calibrated amplitude would land about 20% off and the pump current move +30% and -24%, which the pending reason vref_crossings did not say.
     - The reason says so. The temperature-compensated reference comes with the release that closes the corners.
     - Not built yet: ``signoff/pending``, row vref_crossings.

Crossings of the corners
------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 30 22

   * - Id
     - Severity
     - Failing case
     - Fix
     - Test or run that covers it
   * - C1
     - serious
     - At ss, 1.14 V, -40 C adjacent bands overlapped 16.3% at calibrated codes; the bench read full scale, hot, with estimated load.
     - Bank scaled by 0.78; calibrated codes, real load.
     - Rows ``band_overlap``, ``band_overlap_cold``, ``band_overlap_highest_cold``.
   * - C2
     - minor
     - The README gave full-scale overlap with a 20 fF load as the overlap row's evidence, and a comment said the bank's settling moves the frequency under 3 MHz.
     - Figures from calibrated codes with the real load; comment corrected.
     - README, Results; circuits/vco_core.spice.
   * - C3
     - serious
     - At ss, 1.14 V, bcs passives the coverage started at 6.263 GHz (-40 C) and 6.293 GHz at the lowest target.
     - Bank unit 26 to 29 fF, cfix 251 fF.
     - signoff/coilclk_crossings.toml, rows ``low_end_slow_bcs`` and ``low_end_lowest_slow_bcs``.
