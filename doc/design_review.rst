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
     - Loop bench at tt outside CI (calibration on transistors, tail code printed). Its first run failed calibration because the amplitude reference settles too slowly after enable (design notes). Every band at every corner: ``coilclk:spec:amplitude_accuracy``.
   * - R2
     - serious
     - A four-trial binary band search at vctrl 0.6 V can end one band off, where the varactor can't reach the target, so the loop never locks.
     - A fifth trial on the neighbouring band, keeping the count nearest the expected one, and a recount after calibration.
     - Logic bench with the reference at a band edge: ``coilclk:spec:logic_cases``.
   * - R3
     - serious
     - A pump current from the constant-gm core moves Icp R by 1.3 to 1.8 times at the slow corner, so phase margin falls to 41-51 degrees.
     - Icp is vref over an rppd matched to the filter resistor (iref_cp of the bias block).
     - Bias block bench (iref_cp against vref and rppd). Phase margin in every band: ``coilclk:spec:phase_margin``.
   * - R4
     - serious
     - The varactor and pump add about 0.17 pF to C2 through vctrl, which pulls the pole down and the margin to 53 degrees at tt.
     - C2 is the total on vctrl. The drawn C2 is what remains after the varactor, pump and wiring.
     - Loop filter values in the loop filter netlist. Model fit of C2: ``coilclk:spec:phase_margin``.
   * - R5
     - serious
     - The LDO reference and amplitude ladder followed vdd, so the LDO output could leave 0.90-1.00 V and the amplitude target moved 5% with the supply.
     - The bias block has a MOS-only reference (vref), the LDO regulates from it, and the ladder runs on vref over a matched rppd.
     - Bias block bench (vref over corners). LDO rows: ``ldo``.
   * - R6
     - serious
     - Lock from count windows takes 2.56 us, and a loop slipping one band off still reads locked.
     - Lock from a phase window on the PFD (win_bad, 32 clean logic cycles). lock_time_ns is measured on the phase-error waveform.
     - pfd bench (win_bad early and late). Loop bench (lock_time_ns from the edges of ref and fb).
   * - R7
     - serious
     - Weak-inversion source followers read below the peak by a term that a replica at the same current does not cancel, -4% to +5.3% over temperature.
     - Replica biased at about 7 times the follower current, and the ladder stacked on rep.
     - Amplitude block bench (det - rep against half the amplitude at three corners). Every band: ``coilclk:spec:amplitude_accuracy``.
   * - R8
     - serious
     - The CPU table summed to 275 minutes and showing lock with the slow detector needed 3.2 us of transistor loop.
     - Faster lock detection, a short transistor run, and the per-step cost measured in the first release.
     - The loop bench prints cpu_s_per_ns. A 400 ns run at tt took 8.6 CPU seconds a simulated ns, so a lock run costs about 110 CPU minutes (design notes, whole-loop simulation cost). The split comes next: ``coilclk:spec:lock_typical``.
   * - R9
     - minor
     - A new amplitude target written after calibration never took effect, and one written during the step-down moved the threshold mid-sweep.
     - Target and band writes go to a shadow register, and a change reruns the calibration.
     - Logic bench register-write case: ``coilclk:spec:logic_cases``.
   * - R10
     - minor
     - Band search could start before the LDO's filtered reference settled.
     - The sequencer waits 6400 logic cycles after enabling the bias and LDO.
     - Logic bench cold-start case: ``coilclk:spec:logic_cases``.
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
     - Logic bench case with the target midway between two bands: ``coilclk:spec:logic_cases``.
   * - S4
     - serious
     - At the fast corner in band 15 with a 0.5 V target, code 0 may still be above the target. The plan then set cal_fail with the tail at full scale, driving the tank far above its range.
     - The logic stays at code 0 with cal_fail set, and the fixed tail leg is 1.3 mA.
     - Logic co-simulation example. Amplitude bench at 0.5 V and 0.9 V: ``coilclk:spec:amplitude_accuracy``.
