# coilclk

coilclk is a 6.4 GHz integer-N charge-pump LC PLL for IHP SG13G2 (1.2 V sg13_lv devices, rppd resistors, cap_cmim capacitors). It is the sampling-clock IP of a multi-GS/s ADC. It multiplies a 195-205 MHz reference by 32 into an LC oscillator at 6.24-6.56 GHz and gives the converter clock at the oscillator divided by 2, 4 or 8. The oscillator's tank amplitude is set by a digital calibration after Berny, Niknejad and Meyer ("A 1.8-GHz LC VCO With 1.3-GHz Tuning Range and Digital Amplitude Calibration", Section II-C): a peak detector and a latched comparator against a programmable reference drive a state machine, which steps the tail-current DAC down from full scale until the comparator trips and then powers the detector off.

```
 ref_in -> ref_buffer -+-> pfd --> charge_pump --> loop_filter --vctrl--> vco_core + coil --+--> cml_div2 -> cml_to_cmos --> tspc_div2 -> tspc_div2 -> cmos_div2 -> cmos_div2 -> tspc_dff (on div4) --> fb
                       |    ^ \-> win_bad      ^ hold, cp_en              ^ band, tail      |   (3.2 GHz)                    (1.6 GHz)    (0.8 GHz)                                     (200 MHz)
                       |    +-------------------------------------------------------------------------------------------------------------------------------------------------------------+
                       +-> div_release (div_rst retimed on ref) --> chain_rst: holds the PFD and every stage after the converter
                       +-> cmos_div2 -> clk_logic                                          |              +--> output_buffer (/2, /4, /8) --> clk_outp, clk_outn
                                                                                           +--> peak_detector -> comparator (against amp_reference) --> cmp_out
 vref_bias: constant-gm core and MOS reference -> vref and bias currents      coilclk_ctrl (SystemVerilog, clk_logic): calibration, sequencer, lock detection, registers
```

## Results

Every figure below comes from a schematic simulation in ngspice with the kit's models, at the corner named. Unless a row names another run, it comes from the CI run of commit 5dd9a1e (clean clone, empty HOME, 8 cores, with `make loop` beside it), which has the circuits of the final commit. That run timed out in the loop bench's last step (the model against the ten cycles) and in the crossings' cold run, so those rows come from the CI run of commit 02d4082, which exited 0 in 5158 s. Rows that name commit 946aafc come from runs of the same circuits. The run column names the bench (`signoff sim signoff/coilclk.toml BENCH --corner CORNER`, `make loop`, or a block bench under `benches/blocks/`, run with `signoff sim benches/blocks.toml NAME`). Phase margin and random jitter come from the model, fitted at each corner to the model bench's own schematic runs of the blocks. Random jitter and phase noise are estimates from the impulse sensitivity function and small-signal device noise (model/README.md, Loop equations), with the reference taken as noiseless.

The loop's lock is shown by the two runs that the specification allows when the whole transistor loop passes 30 CPU minutes a corner. The settling run keeps the reference buffer, PFD, pump, filter, bias, release flop and clk_logic divider on transistors, with the logic co-simulated, and replaces the oscillator and dividers by a model fitted at the same corner. The ten-cycle run is the whole transistor deck.

| Figure | tt_1v20_27C | ss_1v14_125C | ff_1v26_m40C | Limit | Run |
|---|---|---|---|---|---|
| Lock from preset codes, first pair about 150 ps apart | 189.5 ns (first pair 143.4 ps) | 44.8 ns (152.1 ps) | 319.4 ns (153.7 ps) | 2000 ns at most | loop, settling run (fitted oscillator and dividers, transistor PFD, pump and filter) |
| Static phase error and vctrl in lock, ripple within a reference cycle | 9.2 ps, 0.523 V, 25.3 mV | 9.3 ps, 0.599 V, 30.7 mV | 13.6 ps, 0.538 V, 30.7 mV | | loop, settling run |
| Preset band, vctrl for 6.4 GHz, oscillator gain at tail code 23 | 7, 0.513 V, 295 MHz/V | 6, 0.593 V, 376 MHz/V | 8, 0.526 V, 227 MHz/V | | loop, step 1 (transistor VCO core) |
| Capacitance on vctrl, against the filter's 0.48 pF | 0.609 pF (varactor 0.220 pF) | 0.591 pF (0.173 pF) | 0.611 pF (0.250 pF) | | loop, step 1 and pre-run |
| Wrong VCO counts in the fb periods after release | 0 of 11 | 0 of 10 | 0 of 10 | 0 | loop, ten-cycle run (whole transistor deck) |
| Cycles whose pump charge does not oppose the error about the run's locked error | 0 of 11 (locked error 53.6 ps) | 0 of 10 (-8.2 ps) | 0 of 10 (134.0 ps) | 0 | loop, ten-cycle run |
| First pair and oscillator frequency before release, vctrl held at vpreset | -52.4 ps, 6.4253 GHz | +189.8 ps, 6.3983 GHz | -254.9 ps, 6.4242 GHz | | loop, ten-cycle run |
| First fb edge after release, against its reference edge (chain step) | -233 ps (missed) | +50 ps | -325 ps (missed) | 200 ps | loop, step 1 (pending row release_phase_error) |
| Phase margin, worst lockable point of every band, with the pump's DC current or its charge gain near lock, whichever is lower | 62.2 deg (band 8 at 0.700 V, charge gain, 8.03 MHz crossover) | 62.5 deg (band 3 at 0.485 V, charge gain, 6.94 MHz) | 57.5 deg (band 10 at 0.35 V, DC current, 2.75 MHz) | 55 deg at least | model at commit 946aafc |
| Loop at 6.4 GHz: lock band and calibrated tail code, gain, Icp, Icp R, total capacitance on vctrl | band 7, code 24, 301 MHz/V, 419 uA, 3.17 V, 0.594 pF | band 5, code 35, 308 MHz/V, 353 uA, 3.00 V, 0.597 pF | band 9, code 18, 273 MHz/V, 481 uA, 3.25 V, 0.579 pF | | model bench fits (schematic block runs) at commit 946aafc |
| Oscillator gain at the lockable points, and over every band's 0.35-0.85 V | 205-323 MHz/V, 178-353 MHz/V | 186-318 MHz/V, 164-342 MHz/V | 159-304 MHz/V, 147-320 MHz/V | | model bench at commit 946aafc |
| PFD and pump dead zone, charge gain near lock and at 0.85 V | 0 ps, 0.61 and 0.72 fC/ps | 0 ps, 0.59 and 0.60 fC/ps | 0 ps, 0.78 and 0.97 fC/ps | | model bench |
| Random jitter, 10 kHz-100 MHz at 6.4 GHz (estimate), largest sources | 0.176 ps (pump 51%, feedback path 26%) | 0.250 ps (pump 50%, feedback path 31%) | 0.129 ps (pump 47%, feedback path 23%) | 1.5 ps (stretch 1.1 ps) | model at commit 946aafc, estimate |
| Phase noise at 1 MHz (estimate), free-running oscillator and locked | -112.3, -115.3 dBc/Hz | -111.7, -111.9 dBc/Hz | -112.8, -118.2 dBc/Hz | | model at commit 946aafc, estimate |
| Model against the ten transistor cycles, largest difference as a share of the first pair's error | 13.9% of 52.4 ps (pair 12, the last) | 7.7% of 189.8 ps (pair 6) | 7.9% of 254.9 ps (pair 11) | 20% | loop, step 4, CI run of commit 02d4082 |
| Power at 6.4 GHz, /2 output, oscillator counted at 1.2 V | 10.6 mW | 9.5 mW | 12.7 mW | 40 mW at tt | loop, ten-cycle run |
| Loop bench CPU time (ten-cycle run, model step) | 1560 s (479 s, 515 s) | 1546 s (428 s, 475 s) | 1407 s (446 s, 409 s) | 9.5 min a corner (plan's CPU table) | loop, CI run of commit 02d4082; amp_enable, unchanged, took 378-418 CPU s there, 1.9-2.0 times its line of the table |
| Model bench CPU time (jitter estimate) | 514 s (180 s) | 510 s (191 s) | 537 s (187 s) | 4 min a corner (plan's CPU table) | model, beside `make loop`; amp_enable took 431-456 CPU s in the same run, 2.1-2.2 times its line of the table |
| Whole transistor loop from preset codes, first pair 150.2 ps apart | locked in 198.6 ns, 19.8 ps static phase error, 0 wrong counts in 99 fb periods, 0 wrong signs in 60 judged cycles (locked error 18.7 ps), 11.6 mW, vctrl ripple 20.8 mV | | | 2000 ns at most | `make loop` from a fresh clone of commit 5dd9a1e (its circuits are the final commit's), outside CI; it ended "the loop locked and every row of benches/whole_loop.toml is met" and exited 0; 3889 CPU s for 596 simulated ns beside a CI run |
| Model against the whole transistor run, same start: largest difference, overshoot past the final error, final error | 4.7% of the first pair (7.1 ps at pair 30); 38.4 ps on transistors against 41.7 ps in the model; 17.05 against 17.50 ps | | | | `make loop-model` on the `make loop` run of commit e03323b, with the 26 fF bank unit; not run on the present bank |
| Tank amplitude after calibration at code 11 (0.793 V), 16 bands: worst, and mean signed error | +2.6% (band 2), mean +0.69% | -1.6% (band 6), mean -0.66% | -3.5% (band 15), mean -1.43% | 12% | amplitude, with `make amplitude-mean` |
| Same, worst of six mismatch samples in bands 0 and 15 | +5.7% (band 0) | | | 12% | amplitude, mismatch samples at tt |
| Lowest target (0.5 V), bands 0 and 15 | -0.7%, +2.1% | -3.3%, +0.1% | +1.4%, -1.4% | 12% | amplitude |
| Highest target (0.9 V), bands 0 and 15 | +2.7%, +1.2% | -0.1%, +0.6% | +0.1%, -1.1% | 12% | amplitude |
| Time above 1.65 V on any oxide or drain-source of the pair, varactor and off switches, a calibration | 1.1 ns | 0 ns | 8.3 ns | 50 ns (own row) | amplitude, switch terminals started settled |
| Largest drain-source voltage of the pair during calibration, and largest on any device after it | 1.78 V, 0.92 V | 1.47 V, 0.94 V | 1.96 V, 0.85 V | | amplitude |
| Detection path's trip, sigma of 30 mismatch samples at code 11 | 1.98% of the target | | | design goal 2% (3-sigma amplitude error 6%) | `make offset` at commit 03d22e2, outside CI |
| Amplitude reference at the first decision, 35 ns after det_en, code set before or written while disabled | 0.39% | 0.38% | 0.95% | 1% | amp_enable |
| Band coverage, every band at its calibrated tail code for the reset target (vctrl 0.6 V), tank loaded by the peak detector, cml_div2 and cml_to_cmos | 5.876-7.031 GHz | 5.699-6.882 GHz | 6.032-7.117 GHz | 6.24-6.56 GHz | vco at commit 946aafc |
| Least band overlap, same | 45.2% (bands 0/1) | 40.5% (bands 1/2) | 44.5% (bands 0/1) | 25% at least | vco at commit 946aafc |
| Least band overlap at ss devices, 1.14 V and -40 C (wcs passives, vdd_vco 0.90 V): reset and highest target | | 32.7% and 37.2% (bands 0/1 both), coverage 5.753-6.967 and 5.724-6.916 GHz | | 25% at least (own rows band_overlap_cold and band_overlap_highest_cold) | vco at ss_1v14_125C with temp -40 and highest 1, commit 946aafc |
| Band coverage at ss devices, 1.14 V and bcs passives (vdd_vco 0.90 V, coil_q 10): reset and lowest target (0.5 V) | | -40 C: 6.169-7.358 and 6.199-7.481 GHz; 125 C: 6.103-7.261 and 6.153-7.427 GHz | | 6.24-6.56 GHz (own rows low_end_slow_bcs, low_end_lowest_slow_bcs, high_end_slow_bcs, high_end_lowest_slow_bcs) | `signoff run signoff/coilclk_crossings.toml` at commit 946aafc |
| Least band overlap, same | | -40 C: 34.0% and 55.7%; 125 C: 48.3% and 62.0% | | 25% at least (own rows band_overlap_slow_bcs, band_overlap_lowest_slow_bcs) | same |
| High end of the coverage at ff devices, 1.26 V and wcs passives (vdd_vco 1.00 V, coil_q 12): reset and highest target (0.9 V) | | | -40 C: 6.767 and 6.700 GHz; 125 C: 6.677 and 6.610 GHz | 6.56 GHz at least | scratch copies of the vco bench, one band a run (bands 0-7 at -40 C, 0-5 at 125 C), commit 946aafc, outside CI |
| Oscillator gain at 6.4 GHz at the calibrated code | 274 MHz/V (band 7) | 276 MHz/V (band 5) | 235 MHz/V (band 9) | | vco at commit 946aafc |
| PFD lock window with the charge pump as its load | 531 ps | 631 ps | 431 ps | win_bad set at 1 ns, clear at 400 ps | pfd |
| Largest pump charge a cycle in the 20 cycles after hold and cp_en release, aligned inputs (steady offset) | 4.6 fC (-5.8 ps) | 1.8 fC (+1.7 ps) | 7.7 fC (-12.2 ps) | | benches/blocks/pump_release.sp, commit 21f4f96 |
| Pump current over 0.35-0.85 V, up/down mismatch | 397-421 uA, 0.62% | 334-356 uA, 0.68% | 455-484 uA, 1.09% | | benches/blocks/pump_dc.sp, commit 21f4f96 (mismatch) and earlier runs (currents) |
| Converter clock at /2, 6.4 GHz | 806 mVpp, 49.2% duty | | | 400 mVpp, 45-55% | benches/blocks/clock_chain.sp, earlier run |
| Logic bench: failed checks, and cases run | 0, 11 (model fitted at tt) | | | 0, and at least 5 cases | logic, run of the circuit of commit 946aafc (Logic bench) |
| Outputs unknown after reset, Icarus | 0 | | | 0 | logic_reset, run of commit c410235 |

The worst margin at ff sits at the low end of the control window, where the oscillator gain falls to 159 MHz/V and the crossover comes within about twice the filter's zero (1.3 MHz there). The pump dominates the jitter estimate because its noise flows for the reset pulse of each reference period (3% of it at tt). `doc/phase_noise_tt.png` shows the phase noise by source at tt (estimate, CI run of commit 5dd9a1e, drawn by `scripts/plot_noise.tcl`).

The ten-cycle run starts its tank about 35 ns before release, and its band and tail codes arrive 1 ns after the operating point, so at a still vctrl its frequency falls by 1.9-2.6 MHz over the ten cycles. The model carries that drift, measured by the drift run: the ten-cycle run's circuit without its PFD, at the same 3 ps step, under the same logic and stimulus.

The amplitude calibration's 3-sigma error, with the trip sigma above and the tail step of 2-5% of the amplitude, is expected to be 6.2-7.4% (estimate, design notes), against a design goal of 6% (pending row amplitude_offset_goal).

### Amplitude calibration

The amplitude bench runs one calibration a band on transistors: vref_bias, the VCO core with its coil and first divider, the peak detector, the amplitude reference and the comparator, with the logic co-simulated and clocked at 100 MHz. The bench starts from an operating point at calibration's codes, with the detection path settled and the terminals of the cleared band bits at their settled level, so each run begins two logic cycles before the first decision, where the logic steps the tail to full scale (design notes, Amplitude bench's start). The logic then steps it down in steps of 8 codes and in single codes, one step a logic cycle, and judges the final code once more after a one-code rise. The bench reads the tank amplitude averaged over at least 20 cycles after the detector is off. The detector holds both the peaks and the valleys of the tank, so the tank's even-order common-mode swing cancels in its reading. The tail codes chosen at tt are below.

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Tail code | 16 | 16 | 18 | 18 | 19 | 20 | 20 | 21 | 21 | 23 | 23 | 23 | 24 | 24 | 25 | 26 |
| Error (%) | +1.3 | -0.8 | +2.6 | +0.7 | +1.4 | +2.0 | +0.4 | +1.0 | -0.2 | +2.4 | +1.1 | -0.4 | +0.5 | -0.9 | -0.2 | +0.3 |

A calibration takes 4-16 steps and 63-183 ns, and a run took 133-474 CPU s, 16906 CPU s for the bench's 72 runs. doc/amplitude_tt.png shows the tail code and the tank amplitude against time in band 9 at tt.

The first fb edge after release misses its 200 ps bound at tt and ff, and the divider chain miscounts at ss in the highest band (design notes). These and every row that is not met or not built yet are in `signoff/pending`, which CI prints. The oscillator runs from the corner's vdd_vco parameter until the LDO is built.

## Setting up and running

On a fresh machine, two commands do all the set-up. Each installs what it needs, builds the logic and models, and then runs.

| Command | What it does |
|---|---|
| `make loop` | Runs the whole loop on transistors at the typical corner from preset codes, with the logic co-simulated, to lock and about 100 reference cycles. It shows each deck and its CPU seconds as it runs, ends with the lock figures and the paths of the plot data, and exits 0 when the lock, count and power rows of benches/whole_loop.toml are met. It stays outside CI. |
| `make test` | Runs the project's own tests, then `signoff run signoff/coilclk.toml` whole, with `signoff run signoff/coilclk_crossings.toml` (the tuning range at slow devices with best-case passives, hot and cold) beside it. CI (`.ci/run`) calls this. |

`make vco` runs the tuning bench at the typical corner (every band at its calibrated code for the reset target; add `--at highest=1` or `--at lowest=1` through `signoff sim` for the highest and lowest targets, and `--at only_band=N` for one band), `make model` the model bench (block fits, phase margin in every band and the jitter estimate), `make amplitude` one calibration on transistors in band 9, and `make crossings` the tuning range at slow devices with best-case passives at -40 C and 125 C. After `make test`, `make amplitude-mean AMPLITUDE_RESULTS=build/signoff/coilclk` prints the mean and worst signed amplitude error of the 16 bands at each corner, and `tclsh scripts/bench_cpu.tcl build/signoff/coilclk` the CPU time of each bench. After `make loop`, `make loop-model` runs the model, fitted at tt, against the whole transistor run. `make plots` redraws the committed plots from the last runs. Set `CORNER=ss_1v14_125C` or `CORNER=ff_1v26_m40C` to run another corner.

### Tools

You need these tools on the path:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with XSPICE, d_cosim and the Icarus library (`ivlng`), Icarus Verilog (`iverilog`, `vvp`) and OpenVAF.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Tcl 8.6 with tcllib, Python 3 with NumPy, and gnuplot for the plots. `make` installs the Debian and PyPI packages when they are missing.

## Control logic

coilclk_ctrl runs the IP from clk_logic, the reference divided by 2. After reset it enables the bias and LDO and waits 6400 logic cycles (64 us). In automatic mode it then calibrates the amplitude in band 8, runs the band search at the tail code that calibration found (four binary trials and a fifth on the neighbouring band, each counting fb /2 for 512 logic cycles), calibrates in the chosen band and counts that band once more. A count off by more than half a band step moves the band by one, and the new band is calibrated once more and released with no further move. The search runs at the calibrated code because the oscillator runs 2.6-2.8% faster at 0.8 V than at full scale, about 2.5 band steps. Every band change is followed by a wait of 100 logic cycles (1 us) before a calibration or count starts, while the switch terminals of the cleared bank bits self-bias.

The release is retimed by a reference edge in div_release, and hold and cp_en change on the logic edge at which div_rst falls. Lock is declared after 128 logic cycles in a row without win_bad (1.28 us), so a loop that slips cycles faster than about 0.05% never reads locked. It is lost after four cycles in a row with win_bad, or on a 512-cycle count that is off by more than two edges. While the loop runs, the count windows follow each other with no gap. In automatic mode the sequence starts again from the calibration in band 8, without the bias wait, when a count is off by more than two edges, when a whole count window passes without lock, or when two counts in a row are off the same way. A loop just beyond its band's reach therefore searches again within about 1200 logic cycles. A search that ends in band 0 or 15 with the recount still more than half a band step off stops with the out-of-range bit set, the tail at its reset code, the detector off and the loop held, so a reference outside every band does not retry for ever. Any register write starts the sequence again. Writes to the target or band during a sequence wait until it ends and then rerun the calibration. cal_done and cal_fail report the calibration in the chosen band. A calibration that finds the amplitude below target at full scale ends with cal_fail and the tail at 63, and one that never trips by code 0 ends with cal_fail and the tail at 0.

### Ports

| Port | Direction | Meaning |
|---|---|---|
| clk_logic, rst_n | in | logic clock (reference /2) and asynchronous active-low reset, synchronised inside |
| fb_div2 | in | feedback divided by 2, counted in its own domain with a Gray counter |
| cmp_out | in | comparator decision, settled on the falling edge of clk_logic |
| win_bad | in | phase error outside the PFD's lock window, synchronised inside |
| band[3:0], tail[5:0] | out | bank code and tail DAC code |
| icp_sel[1:0], out_sel[1:0] | out | pump current and output divide, from the PUMP register |
| hold, cp_en | out | vctrl held at vpreset, pump enabled |
| det_en, amp_code[3:0] | out | detector, reference and comparator enabled, amplitude target |
| div_rst, ldo_en | out | divider chain reset, LDO enable |
| reg_addr[3:0], reg_wdata[7:0], reg_write, reg_rdata[7:0] | in, out | register port, synchronous to clk_logic |
| locked, cal_done, cal_fail | out | status |

### Registers

| Address | Name | Bits |
|---|---|---|
| 0 | CTRL | 0 manual band, 1 restart (write only), 2 preset release (with bit 0) |
| 1 | BAND | 3:0 band code in manual mode |
| 2 | AMP | 3:0 amplitude target, 0.5-0.9 V in 16 steps |
| 3 | PUMP | 1:0 pump current, 5:4 output divide |
| 4 | STATUS | 0 locked, 1 cal_done, 2 cal_fail, 3 write pending, 6:4 sequencer state (0 wait, 1 search, 2 calibration, 3 recount, 4 release, 5 run, 6 out of range), 7 out of range (read only) |
| 5 | TAIL | 5:0 tail code for a preset release, and the code the oscillator runs at while the sequencer waits (reset 23); reads back the value written |
| 6 | ACTIVE | 7:4 amplitude code, 3:0 band code in use (read only) |
| 7 | COUNT | last 512-cycle feedback count less 512 (read only) |
| 8 | USED | 5:0 tail code in use (read only) |

A preset release (CTRL = 5) waits for the bias like every other start, then releases the loop at the BAND and TAIL codes without calibration. While it runs, a TAIL write changes the tail at once, an AMP write waits, and a BAND write releases the loop again.

### Logic bench

The logic bench (`signoff sim signoff/coilclk.toml logic --corner tt_1v20_27C`) runs the product logic through d_cosim with Icarus around a behavioural loop whose oscillator, amplitude table, pump, PFD and divider delays are fitted in the same run from short transistor runs at tt (model/README.md, Logic bench model). Each case states what must happen, and the bench prints the failed checks and the cases run. The figures below are from the model, in a run of the circuit of commit 946aafc (348.1 CPU s on a machine shared with about ten other simulations, of which 156.5 s are the fits).

| Case | Stimulus | Result |
|---|---|---|
| 1, cold start | 200 MHz, full bias wait | no code change for 6404 logic cycles, band 7, tail 23, locked 1.29 us after release, vctrl 0.528 V |
| 2, reference range | 205 MHz, and 195 MHz at the start of case 7 | band 5, tail 23, vctrl 0.611 V, and band 10, tail 26, vctrl 0.625 V, locked 1.26 and 1.31 us after release |
| 3, band edge (R2) | 204.58 MHz, where four trials end in band 4, which can't reach it | band 5, tail 23, locked 1.26 us after release |
| 4, band move (S3) | 213.28 MHz, where the count after calibration is 4.22 edges off | moved once from band 1 to band 2, three calibrations in all, locked |
| 5, failed calibration | amplitude scaled to 80% of the target at full scale, and to 125% of the 0.5 V target at code 0 | cal_fail with the tail at 63, and at 0 |
| 6, register writes (R9) | target write during the search, target and band writes in manual mode after lock and during the new calibration | held writes apply before release, later writes rerun the calibration at once, no code moves during a sweep, locked 1.29 us after release |
| 7, loss of lock (R6) | 195 MHz, then 205 MHz, then a 2.03 ns phase step | new search 338 cycles after the step, relocked in band 5 after 41.34 us; after the phase step, lost through win_bad and relocked in 1.34 us with no new search |
| 8, drift beyond reach (B4) | 200 MHz, then 205.852 MHz (0.18% beyond band 7's 205.482 MHz in the fit), and in a second run 205.677 MHz (0.095%) | new search 520 and 521 cycles after the step, relocked in band 5, tail 23, 42.9 us after it (vctrl 0.677 and 0.663 V), no cycle slip and no new search for 1024 cycles |
| 9, out of range (B5) | 228.14 MHz, 2% above band 0's reach, then after a CTRL restart 179.35 MHz, 2% below band 15's | stopped in band 0 after 3561 cycles and in band 15 after 3758, STATUS 0xe0, tail 23, det_en low, no release for 1200 more cycles |

With this bank no reference within 195-205 MHz leaves a count after calibration that is certain to move the band, so case 4 widens the reference in steps until it is, which the bench does at 213.28 MHz. The bench prints the reference of the range that comes nearest a move (range_move_reference_mhz, 203.88 MHz) and its count (range_move_counts, 3.40 edges off against the 4.2 that makes a move certain). The model's first fb edge after release lands -91 to -14 ps from its reference edge over the cases. That figure comes from the fitted delays and is printed, not checked, because the transistor chain's own release error is open (pending row release_phase_error).

The reset test (`logic_reset`) runs benches/logic/reset_tb.sv in Icarus and finds no unknown output and none of the design's 49 registers unknown after reset. It reads the register list from the Yosys netlist on each run, and fails on a timeout. The tests plant eleven copies with one reset removed each, and catch every one. benches/logic/recovery_tb.sv tests each lock, new-search, out-of-range and TAIL rule in Icarus, with a planted copy that breaks each rule. A planted slip (tests/faults/comparator_sense.patch, which inverts the comparator's sense at a calibration's first decision) makes the logic bench fail with 39 failed checks (run on a scratch copy of commit fbe9060).

## Departures from the specification and the plan

- The varactor is an sg13_lv_nmos pair with rfmode=1 in inversion mode (gate on the tank, source and drain on vctrl, bulk on vss), not an accumulation-mode device. The kit's accumulation-mode varicap stops a transient above 50 C, so it can't serve from -40 C to 125 C.
- The calibration steps the tail down in coarse steps of 8 codes, then in single codes, instead of one code at a time. This is one of the faster routines that the calibration paper's Section V allows, and it keeps a calibration within 16 steps.
- The calibration makes its first comparison 35 ns after det_en and then steps once a logic cycle (10 ns), not every 20 ns after an 80 ns wait. The tail holds its previous code for the first half of that wait and runs at full scale only for the last two cycles (20 ns), which keeps the tank above the oxide rating for at most a few ns. After the fine pass reads low, the logic steps back up one code and judges that code once more, so the final code is never taken on a reading made right after a coarse fall. The tail DAC's mirror gate is driven by a follower from the oscillator supply so that the tail settles within 4 ns of a step.
- The amplitude reference is two current DACs into rppd resistors with their own return sinks, not a switched ladder on the detector's replica. About 7% of each step resistor is silicided (rsil), whose temperature coefficient lifts the steps by about 200 ppm/K, because vref falls with temperature while the detector's gain does not. It draws about 96 uA while the detector is on.
- The peak detector also holds the valleys of the tank (ports val and rep_l), and the comparator has a static preamplifier in front of its latch. Together they draw about 74 uA while the detector is on.
- The fixed tail leg is 1.3 mA, and a calibration that never trips leaves the tail at code 0 with cal_fail set.
- The pump's replica amplifier reads vctrl through a 100 kOhm, 1 pF low-pass, so the replica follows only the average of vctrl and a large pulse leaves no charge in the cycles after it.
- The loop filter is sized for the oscillator gain at the calibrated amplitude (about 320 MHz/V): 8.1 kOhm, 19 pF and 0.48 pF in total on vctrl.
- The CML divider and the converter after it run free. Only the later divider stages and the PFD are held until the reference edge that releases the chain, and fb is retimed onto div4.

These are explained in the design notes (doc/design-notes.md), and the review of the plan is in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | One SPICE subcircuit a block, and the analog top level (coilclk.spice) |
| logic | The control logic, coilclk_ctrl |
| benches | The signoff benches (amplitude, logic, loop, model, vco), the loop, logic, model and noise decks, the logic's Icarus testbenches and the block benches |
| model | The behavioural oscillators and loop filter, the loop equations, the phase margin and the noise budget |
| scripts | Measurements, plots and set-up |
| signoff | The sign-off configurations (the IP at the locked corners, and the tuning range at slow devices with best-case passives), the locked limits and the pending list |
| tests | The project's own tests (`tclsh tests/run.tcl`) |
| doc | Design notes, the design review and plots |
