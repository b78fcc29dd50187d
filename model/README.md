# Behavioural loop model

The behavioural loop is an ngspice deck (`model/behavioural_loop.sp`) that closes the coilclk loop around a Verilog-A oscillator. The reference, PFD and feedback divider are XSPICE digital models, the charge pump is a B-source, and the loop filter is the plan's R, C1 and C2. Ideal sources are used throughout, so the deck is a model of the loop and never stands in for a block. `model/loop.py` holds the same loop as equations, and `scripts/lock_time.tcl` measures lock from the deck's waveforms.

## Oscillator

`quadrature_vco.va` is two integrators coupled through `ddt`, so the state (`i`, `q`) turns at the angular frequency 2 pi (f0 + kvco (vctrl - v0)). A radial growth term pulls the state radius back to 1, so the state stays bounded and the amplitude needs no limiter. The output `out` is `vdd/2 (1 + tanh(4 i))`, which is squared up into the divider by an `adc_bridge`. No event function is used, because OpenVAF compiles `cross`, `timer`, `transition`, `idtmod` and `absdelay` but gives wrong results with them.

| Parameter | Default | Meaning |
|---|---|---|
| f0 | 6.4 GHz | frequency at v0 |
| v0 | 0.6 V | control voltage of f0 |
| kvco | 250 MHz/V | oscillator gain |
| vdd | 1.2 V | swing of `out` |
| settling | 0.05 | amplitude restoring rate, per radian of f0 |
| step | 0 (off) | transient maximum step for pre-warping |

Trapezoidal integration turns the state by 2 atan(omega h/2) per step of h, so an unwarped model runs slow by (omega h)^2/12. This is 0.03% (2 MHz) at 100 steps a cycle and 0.13% at 50. The loop sees that error as a frequency step at release and moves vctrl by 8 mV to correct it. Set `step` to the maximum step of the transient to remove the error. The deck does this, and the measured frequency at 0.6 V is then within 30 kHz of 6.4 GHz.

## Loop deck

| Part | Model | Values |
|---|---|---|
| Reference | PULSE source, `adc_bridge` | 200 MHz, 50 ps edges |
| Feedback divider | `d_fdiv` | divide by 32, 400 ps delay |
| PFD | two `d_dff` and a `d_and` | 100 ps clock to output, 150 ps reset pulse |
| Charge pump | B-source from `dac_bridge` views of up and down | 400 uA |
| Loop filter | R, C1 to ground, C2 on vctrl | 12 kOhm, 11 pF, 0.28 pF |
| Preset | B-source conductance of 100 Ohm to 0.6 V, scaled by hold | released at 20 ns |

The divider delay and the PFD clock-to-output delay add up to the 0.5 ns loop delay. Every XSPICE delay is set in the deck, because the defaults are 1 ns. The pump is gated off while hold is high. The reference starts 0.35 ns late, which leaves fb 142 ps behind ref at release.

The transient runs for 1.5 us at a 1.5 ps maximum step (100 steps per oscillator cycle) with trapezoidal integration. The deck prints the final, highest and lowest vctrl and the oscillator state amplitude, and writes `ref`, `fb` and `hold` on a 5 ps grid for the lock-time script.

## Running the model

Run every command from the project root. Built files go under `build/`, which is never committed.

```
openvaf model/quadrature_vco.va -o build/model/quadrature_vco.osdi
ngspice -b model/behavioural_loop.sp
tclsh scripts/lock_time.tcl -table build/model/phase_error.txt build/model/loop_edges.txt
```

The deck loads the compiled model by a relative path, so it must be started from the project root.

## Lock-time measurement

`scripts/lock_time.tcl` reads a table written by `wrdata` with the vectors `ref`, `fb` and `hold` in that order (a time and a value column for each). Rising edges of ref and fb are found at half the supply by linear interpolation, and each ref edge is paired with the nearest fb edge. The phase error of a cycle is the fb edge time minus the ref edge time, so a positive error means that fb is late. Release is the first fall of hold through half the supply, and the measurement uses only the ref edges after it.

| Figure | Definition |
|---|---|
| phase_error_release_ps | phase error of the first pair after release |
| static_phase_error_ps | mean phase error of the last 20 reference cycles |
| lock_time_ns | time from release to the first ref edge from which every phase error, to the end of the run, stays within 20 ps of the static phase error |

At least 40 reference cycles must follow the lock edge. The script prints an error and exits with status 1 when they do not, and also for a missing or empty file, a row that is not all numbers or has the wrong column count, or a run in which hold never falls.

| Option | Default | Meaning |
|---|---|---|
| -vdd | 1.2 | supply, whose half is the threshold |
| -window_ps | 20 | lock window around the static phase error |
| -table FILE | none | write the time and phase error of every cycle after release |

A 300,000-row table takes about 2 s. The tests are in `tests/test_lock_time.tcl` and run with `tclsh tests/run.tcl`.

## Loop equations

`loop.py` needs Python 3 and numpy. It holds the loop as equations, and the model bench calls it through `phase_margin.py` and `noise_budget.py` with the values that it fits at its corner.

### Open-loop gain and phase margin

The open-loop gain is

G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) exp(-s Td) / N

with Kvco in Hz/V, N = 32, Z(s) the impedance of R in series with C1, in parallel with C2, and Td half a reference period plus the divider and PFD delay. Crossover is found by bisection on |G| = 1, and the closed-loop bandwidth is the -3 dB point of G/(1 + G).

The phase margin is 180 degrees plus the phase of G at the crossover, and the phase is summed from its terms:

arg G = -180 deg + atan(w R C1) - atan(w R C1 C2 / (C1 + C2)) - w Td

The two integrators give the -180 degrees, the filter its zero and pole, and the delay a lag that grows without bound. The angle of the complex G can't be used, because it wraps into -180 to 180 degrees, so a margin of -1 degree would read as 359. `loop.py` checks the sum against the angle of G modulo 360 degrees, and fails when they disagree, when the margin lies outside -180 to 180 degrees, or when any loop value is not a positive finite number (the delay may be zero).

| Term | Fitted figure that feeds it (model bench) |
|---|---|
| Kvco | each band's gain at the control voltage of the point, from a cubic through the band's ramp run at its calibrated tail code (`bands.txt`) |
| Icp | the pump's up and down current at that control voltage (mean of the two), and separately its measured charge gain near lock at the 6.4 GHz voltage or at 0.85 V, whichever is nearer (`pump_gain_fc_per_ps`, `pump_gain_0v85_fc_per_ps`) |
| R, C1 | the filter's AC impedance with the idle pump attached, fitted over 1-50 MHz at 0.35, 0.6 and 0.85 V and interpolated |
| C2 | the same fit's shunt capacitance plus the varactor's large-signal capacitance from the band's ramp charge |
| Td | half the reference period at that frequency, plus the chain's steady delay and the PFD's clock-to-output delay |

Near lock the pump's net charge grows 1.5-1.9 times faster with the phase error than its DC current gives at the 6.4 GHz voltage, because its switches turn on late and unevenly within the short pulses. A small error sees that gain and a large one sees the DC current, so the bench computes every margin with both, keeps the lower at each point, and judges the lowest (`phase_margin_deg`). The gain rises with vctrl, so it is also measured at 0.85 V, and each point takes the measurement nearer to it. A point is every control voltage in 0.35-0.85 V at which the band's frequency lies within 6.24-6.56 GHz, sampled at 11 points a band, which covers every lock that the band search and its recount can leave.

Without `--r`, `--c1` and `--c2` the script sizes the filter for a 6 MHz crossover, with the zero at fc/5 and the pole at 8 fc. C1/C2 is then the pole-to-zero ratio minus 1, and the total capacitance sets |G| = 1 at the crossover.

```
python3 model/loop.py --kvco 250e6 --icp 400e-6
python3 model/loop.py --kvco 375e6 --icp 400e-6 --r 12e3 --c1 11e-12 --c2 0.28e-12
```

| Case | R | C1 | C2 | Crossover | Phase margin | Closed-loop bandwidth |
|---|---|---|---|---|---|---|
| Designed, 250 MHz/V | 12.23 kOhm | 10.85 pF | 0.278 pF | 6.00 MHz | 65.1 deg | 9.28 MHz |
| Drawn values, 250 MHz/V | 12 kOhm | 11 pF | 0.28 pF | 5.90 MHz | 65.2 deg | 9.08 MHz |
| Drawn values, 375 MHz/V | 12 kOhm | 11 pF | 0.28 pF | 8.68 MHz | 62.6 deg | 14.96 MHz |
| Fitted at tt, 316 MHz/V, 418 uA, 3.06 ns | 3 kOhm | 20.2 pF | 0.578 pF | 2.68 MHz | 41.0 deg | 4.13 MHz |
| The same | 300 Ohm | 20.2 pF | 0.578 pF | 2.25 MHz | 2.3 deg | 3.50 MHz |
| The same | 100 Ohm | 20.2 pF | 0.578 pF | 2.24 MHz | -0.9 deg | unstable |

The closed-loop bandwidth comes out at about 1.5 times the crossover at this damping, and G/(1 + G) peaks by 1.3 dB at 2.2 MHz. These design cases use the plan's values; the drawn filter was resized later (8.1 kOhm, 19 pF, 0.28 pF drawn). The three fitted cases take the model bench's tt fits with the resistor cut, and pass 0.56 ns as `--divider-delay` so that Td is 3.06 ns. `tests/test_loop.tcl` and `tests/test_model_fit.tcl` hold them, the last as a negative margin.

### Noise transfer functions

Every source is turned into one-sided output phase noise S_out(f) in rad^2/Hz.

| Source | Measured as | Transfer to the output phase |
|---|---|---|
| Oscillator devices and coil | free-running phase noise S_phi(f) | S_phi \|1/(1 + G)\|^2 |
| Pump, filter resistor | noise current into vctrl S_i(f) in A^2/Hz | S_i (2 pi N / Icp)^2 \|G/(1 + G)\|^2 |
| Reference buffer, PFD and feedback path edges | timing noise at the PFD inputs S_t(f) in s^2/Hz | S_t (2 pi N f_ref)^2 \|G/(1 + G)\|^2 |

The reference source is taken as noiseless. The pump's noise uses its DC current, which is the larger of its two gains in the input-referred figure.

### Oscillator phase noise from the impulse sensitivity function

One transient of the transistor core at 200 steps a cycle carries 20 differential charge kicks, spread over the phases of the cycle, plus one repeating the first phase and one of twice the charge. Around each kick the zero crossings are fitted with a line, a step s_k and the kick's own exponential recovery, so the sensitivity is

Gamma(theta_k) = 2 pi s_k / (T q_k)

in rad/C, with theta counted from the rising zero crossing of the differential tank voltage. The core's device noise comes from .noise with the tank nodes held at their voltages at 20 phases of one cycle. Each device gives the one-sided density S_d(theta, f) of its differential noise current into the tank, (i_p - i_n)/2. With mean values over theta written as <>, the free-running phase noise is

S_phi(df) = sum over devices of { <Gamma sqrt(S_d(theta, df))>^2 + <Gamma^2 S_d(theta, f0)> - <Gamma sqrt(S_d(theta, f0))>^2 } / (2 pi df)^2

The first term is the noise near the carrier that the mean sensitivity converts, flicker included. The rest is the noise around the carrier's harmonics, taken at the carrier's level. The coil is linear, so its noise S_c is stationary and gives [Gamma_dc^2 S_c(df) + (Gamma_rms^2 - Gamma_dc^2) S_c(f0)] / (2 pi df)^2. Single-sideband L(df) is S_phi/2.

### Pump, filter and edges

The pump's output noise S_on flows only while both switches conduct, for the reset pulse t_r of each reference period, so with d = t_r f_ref

S_i(f) = d^2 S_on(f) + sum over n >= 1 of 2 d^2 sinc^2(n d) S_on(n f_ref) + S_idle(f)

summed to 20 GHz. The filter's figure is the noise current of the resistor with C1 into vctrl held at the lock voltage, with the idle pump attached. Each net of the reference and feedback paths is held at its voltages at its own crossing, taken from a transient of the chain in lock, and its output noise over its slew rate gives a timing variance sigma^2 at every edge. Sampled once a reference period, each net adds 2 sigma^2 / f_ref of white timing noise plus its slow part. This edge estimate is an approximation.

### Jitter integral

The estimate is

sigma_t = sqrt(integral from 10 kHz to 100 MHz of sum of S_out(f) df) / (2 pi N f_ref)

integrated on a log grid with each interval taken as a power law. The share of a source is its part of the integral. Random jitter from these equations is an estimate from simulated sensitivities and small-signal device noise, never a measurement of a noisy run.

## Results

The figures below come from the behavioural model (`model/behavioural_loop.sp`), which has no process corner.

| Figure | fb late at release | fb early at release |
|---|---|---|
| phase_error_release_ps | 142.5 | -157.5 |
| lock_time_ns | 40.3 | 130.6 |
| static_phase_error_ps | -0.03 | -0.03 |
| Lowest and highest vctrl after release | 0.582 V, 0.817 V | 0.358 V, 0.620 V |
| vctrl in lock | 0.6001 V | 0.6001 V |

The phase error falls smoothly and without ringing through zero about 50 ns after release. It then overshoots by about 13% of the initial error, near 100 ns, and creeps back to zero with the 1.2 MHz zero of the filter, inside 1.5 ps after 500 ns. The lock time therefore depends on whether the overshoot stays inside the 20 ps window. It does for the 142.5 ps case, which locks as soon as the first decay enters the window. The 157.5 ps case overshoots to 21.5 ps and locks only after the overshoot has passed. The phase error moves in steps of the 1.5 ps time step, because the `adc_bridge` on the oscillator output sees a crossing at the first time point after it.

The first pump pulse moves vctrl by Icp times the phase error over C2, 0.21 V at 150 ps. A preset of more than 175 ps in either direction therefore leaves the 0.35-0.85 V control window for a few nanoseconds, and the 200 ps preset limit is just outside it.

The 1.5 us run takes 26-29 s of CPU, which is about 19 ms per simulated ns.

## Oscillator and dividers of the loop bench

`loop_vco.va` stands for the VCO core, its coil and the whole divider chain in the loop bench's settling run. It turns a bounded quadrature state at the oscillator frequency over 32, so it steps at the reference's pace, with the frequency a cubic in vctrl fitted by the bench at its corner. While chain_rst is high the state is held at a start phase, chosen so that the first fb edge after release comes where the transistor chain's does. fb is an analog tanh edge, at the chain's measured rise time, taken from the state rotated by the chain's steady delay and driven through 500 Ohm, so the simulator places its crossing and the transistor PFD reads it without a bridge. fb is held low until a quarter period before its first edge, because that edge can come more than one divided period after release. The bench loads vctrl with the varactor's measured capacitance beside the model.

| Parameter | Meaning |
|---|---|
| c0-c3 | tuning curve, Hz against vctrl in V, clamped to vmin-vmax |
| divide | divide ratio folded into the state, 32 |
| phase0 | start phase of the state in reset |
| delay, rise, rout | chain delay, fb 20-80% rise time and output resistance |
| arm | time after release at which fb is armed |

`tests/test_loop_vco.tcl` runs the model alone and checks the first edge, the period, the rise time and the duty cycle.

## Model bench

The command bench `model` (`benches/model.tcl`, with `scripts/model_fit.tcl` and `scripts/model_noise.tcl`) fits the loop at the signoff corner from short transistor runs of its own and prints the specification's rows phase_margin and jitter. Nothing comes from another bench or a file. Run it with

```
signoff sim signoff/coilclk.toml model --corner tt_1v20_27C -j 1
```

| Step | Runs | Figures |
|---|---|---|
| 1 | the logic fit's table and bit runs, which give the tank amplitude against tail code in bands 0 and 15 | tuning_cpu_s |
| 2 | one run a band from its own operating point at the tail code that a calibration to 0.793 V (code 11) ends on, vctrl held at 0.35 V for 2 ns and then ramped to 0.85 V over 6 ns, 3 ps step with the trapezoidal correction | lock_band, lock_tail, vctrl_6g4_v, kvco_6g4_mhz_per_v, kvco_least_mhz_per_v, kvco_largest_mhz_per_v, amplitude_error_pct |
| 3 | the logic fit's chain deck in the lock band | divider_delay_ps |
| 4 | the transistor PFD driving the pump from the reference buffer and the retime flop, nine phase errors from -20 to +20 ps, vctrl held at the 6.4 GHz voltage and then at 0.85 V | dead_zone_ps, pump_gain_fc_per_ps, pump_gain_0v85_fc_per_ps, pump_gain_spread_pct, charge_zero_ps, pfd_delay_ps, reset_pulse_ps |
| 5 | the logic fit's pump sweep over 0.2-1.0 V | icp_ua, icp_mismatch_pct |
| 6 | AC of the filter with the idle pump attached at three control voltages, and the idle pump's output current over the window | r_kohm, c1_pf, c2_filter_pf, c_varactor_pf, c2_total_pf, leakage_na |
| 7 | `phase_margin.py` at every lockable point of every band, with Icp and with the nearer measured charge gain, the lower margin kept at each point | phase_margin_deg, worst_band, worst_vctrl_v, crossover_mhz, icp_margin_deg, charge_gain_margin_deg |
| 8 | the kick transient, .noise of the core, coil, pump and filter, and the edge transient and .noise of the reference and feedback paths, then `noise_budget.py` | jitter_rms_ps (estimate), jitter_share_SOURCE_pct, vco_phase_noise_1mhz_dbc, locked_phase_noise_1mhz_dbc |

Each step prints its CPU seconds and the bench prints total_cpu_s. `pump_gain_spread_pct` is the difference between the two charge gains as a share of the one at the 6.4 GHz voltage. The bench writes `bands.txt`, `margins.txt` (each lockable point's lower margin, the gain that set it and both margins), `dead_zone.txt` and `loop.txt` into its run folder, and the phase noise by source into `noise/phase_noise.txt`, which `scripts/plot_noise.tcl` draws (`make plots`).

The amplitude table is measured with the tail stepped down within one run, which reads up to 4% low in the higher bands against a run held at one code. Each band's table value is therefore scaled by the ratio that the bit run measures at the reset code.

## Model against the ten transistor cycles

The loop bench's step 4 runs a behavioural loop from the start of the ten-cycle run and compares its phase errors with the transistors', pair by pair (specification row model_agreement). The deck is `benches/loop/model.sp`, `benches/loop/model_step.tcl` makes the fits and runs it, and `scripts/loop_model.tcl` holds the fits' arithmetic and the comparison. Every part comes from runs of the same bench at the same corner. Of the ten-cycle run only the timing of its release and its first pair enter the model, which set the model's reference and start phase so that both runs start the comparison from the same error.

| Part | Model | Values and where they come from |
|---|---|---|
| Reference | `d_source` on the ten-cycle run's 200 MHz grid | the releasing edge is left out, because the PFD is held through it |
| Oscillator and divider chain | `loop_vco.va`, free from time zero | step 1's cubic tuning curve of the preset band, moved to the frequency that the drift run shows before release, plus the drift run's drift; step 1's chain delay and fb rise time |
| PFD | two `d_dff` reset through an inertial `d_and` | ref to up, fb to dn and the reset pulse from the pairs run |
| Charge pump | two `table2D` on `d_buffer` switch delays | DC up and down currents against vctrl, scaled and skewed to the pairs run |
| Loop filter | `loop_filter.va` | R and C1 from an AC run of the IP's filter, C2 the whole capacitance on vctrl from step 1 and the pre-run (pump, filter, wiring and varactor) |

`loop_filter.va` is R from vctrl to the zero node, C1 from the zero node to vss and C2 from vctrl to vss. Both nodes are ports, so the deck can start them where the drift run was.

### Start

Time zero of the model is the start of the 2 ns window before release in which the ten-cycle run measures its tank (`f_before_release_ghz`). The drift run below gives the model its state there: vctrl averaged over the tank period around that time (which removes the varactor's ripple), the filter's zero node, and the tank's mean frequency over the window, read from its zero crossings as the ten-cycle measurement reads its own. The model's tuning curve keeps step 1's gain and is moved so that the mean frequency over the window, along the model's own relaxation of vctrl into C1 and with the drift, is the drift run's. The state's start phase puts the first fb edge at the transistors' first-pair error, and the bench runs the model a second time with its phase moved if its first pair misses by more than 0.2 ps. The model's own frequency over the window, from the turn of its state, is printed against the drift run's as `model_frequency_offset_pct`.

The ten-cycle run's own frequency before release is printed against the drift run's (`model_deck_offset_mhz`, `model_deck_offset_pct`), and so is its vctrl at the window's start (`model_deck_vctrl_offset_mv`). 1 fF a side on the tank moves it by about 2.6 MHz, so an offset above 0.5 MHz points to a load that the drift run lacks, and the bench says so in its log.

### Drift

The ten-cycle run starts its tank about 35 ns before release, from an operating point at which the logic's outputs are still low. The band and tail codes reach the pins only after the 1 ns power-on pulse, and from then on the tank's frequency falls at a fixed vctrl, by about 2.5 MHz over the ten cycles at tt. Step 1's curve is measured with the codes set from the operating point and holds no such drift. The drift begins before release and doesn't depend on the pump, because the ten-cycle run with the pump's enable tied low shows it too.

The drift run (`benches/loop/drift.sp`) is the ten-cycle run's circuit without its PFD: the bias, reference buffer and logic clock divider, pump, filter, core and coil, the peak detector with its amplitude reference and comparator, the CML divider with its converter, the whole divider chain with its release flop and retime flop, and the output buffer into the same 150 fF, under the same logic, stimulus and reference, with the same Newton tolerances and the same 3 ps step. Trapezoidal integration runs the tank slow by (omega h)^2/12, so the step must be the ten-cycle run's own (at 4 ps the tank runs about 6 MHz slower than at 3 ps). The pump's switch inputs are held idle through 500 Ohm, as the PFD holds them between pairs, so the hold switch holds vctrl at vpreset until div_rst falls and then leaves it on the filter. The comparator's output and fb/2 reach the logic as in the ten-cycle run, and win_bad, which the PFD drives, is held low.

The run is lined up with the ten-cycle run on the fall of div_rst and fails if the two are more than 0.5 ns apart. Each tank period gives a frequency less step 1's curve at its mean vctrl, and these are averaged over 2.5 ns bins from the window's start, less their mean over the window itself. The model's oscillator reads vctrl plus that drift, turned into volts by the curve's slope, so the model still starts at the drift run's frequency.

### Pump

The pump's DC currents leave out its switch drivers, which turn the down current on about 20 ps ahead of the up current and deliver more charge a ps than the DC sweep (30-50% more at ss). The bench therefore runs the transistor PFD and pump from the reference buffer and the fb retime flop, as in the logic fit's lock window run, with vctrl held at the 6.4 GHz voltage through a 0 V source that reads the pump's output (`benches/loop/pairs.sp`). Eight pairs are placed from the first pair's error to a third of it past zero, where the ten cycles run. A line through their charge against error gives the pump's current a ps (`model_pump_pairs_ua`), which scales the DC tables, and its charge at zero error gives the total skew (`model_pump_skew_ps`). The part of that skew beyond the PFD's own delays is set as a turn-on delay of one switch.

### Comparison

`model_error_pct` is the largest difference between the model's and the transistors' errors over the pairs after the first, as a percentage of the first pair's error. The model's errors are read where its fb crosses half the supply and where the reference's view starts to rise. The comparison fails rather than prints when the lists differ in length, hold fewer than ten pairs after the first, hold a value that is not a number, when the model's first pair misses the transistors' by more than 1 ps, or when the first pair is below 25 ps, because each side reads its edges to about 1 ps.

The overshoot of a run is its largest excursion past zero on the far side from the first pair, over the pairs compared, in ps and as a percentage of the first pair's error. It is zero when no pair passes zero. When the worst pair, or a run's largest excursion, is the last pair compared, the bench says so in its log, because the difference or the overshoot may still grow after it.

| Figure | Meaning |
|---|---|
| model_error_pct | largest difference after the first pair, % of the first pair's error |
| model_worst_pair | pair of the largest difference, the first pair being 1 |
| model_worst_pair_last | 1 when that pair is the last compared |
| model_overshoot_transistors_ps, model_overshoot_transistors_pct | overshoot of the ten-cycle run past zero over the pairs compared |
| model_overshoot_model_ps, model_overshoot_model_pct | the same of the model |
| model_f_before_ghz | the drift run's mean frequency over the window before release, to which the model is anchored |
| model_deck_offset_mhz, model_deck_offset_pct | the ten-cycle run's frequency over that window less the drift run's |
| model_deck_vctrl_offset_mv | the ten-cycle run's vctrl at the window's start less the drift run's |
| model_frequency_offset_pct | the model's own mean frequency over the window against the drift run's |
| model_pump_dc_ua, model_pump_pairs_ua, model_pump_skew_ps | pump's DC current at the 6.4 GHz voltage, its charge a ps over the pairs, and the skew at zero error |
| model_ref_to_up_ps, model_fb_to_dn_ps, model_reset_pulse_ps | PFD delays over the pairs |
| model_filter_r_kohm, model_filter_c1_pf, model_c2_total_pf | filter values of the model |
| model_drift_mhz | drift at the last pair, from the drift run, against the window before release |
| model_drift_shift_ps | fall of div_rst in the drift run less that in the ten-cycle run |
| model_fit_cpu_s, model_drift_cpu_s, model_cpu_s, model_step_cpu_s | CPU of the fits, of the drift run, of the model runs, and of the step |

The bench writes each pair of both runs to its log. `tests/test_loop_model.tcl` checks the comparison and its last-pair flag, the overshoot, the settling, the start file reader, the window frequency and start state of a tank run, the filter's relaxation, the anchored curve, the start phase, the drift reader and its PWL, the pair charges, the pump's line and the inputs of `make loop-model` without ngspice.

### Results

The figures below come from the loop bench on the schematic (`signoff sim signoff/coilclk.toml loop --corner CORNER -j 1` at commits e09a636 for tt and 4838ee8 for ss and ff, which differ only in a log message). The runs shared a loaded machine, where every deck took 2.5-2.8 times the CPU of the CI runs, so the CPU seconds are given against the ten-cycle run of the same bench run.

| Corner | First pair | model_error_pct | Worst pair | Overshoot past zero, transistors and model | model_deck_offset_mhz | model_drift_mhz |
|---|---|---|---|---|---|---|
| tt_1v20_27C | -62.2 ps | 8.1 | 12, the last compared | +12.5 ps and +7.5 ps (20.1% and 12.0%), both at the last pair | +0.045 | -2.47 |
| ss_1v14_125C | +94.4 ps | 5.8 | 4 (+65.5 ps on transistors, +60.0 ps in the model) | none within the 11 pairs | +0.019 | -3.23 |
| ff_1v26_m40C | -167.2 ps | 3.6 | 5 (-61.6 ps on transistors, -55.5 ps in the model) | +43.2 ps and +43.1 ps (25.8% both), both at the last pair | +0.002 | -0.64 |

The drift run's vctrl at the window's start is within 0.15 mV of the ten-cycle run's, and the model's own frequency over the window within 0.00001% of the drift run's. The drift run took 554, 440 and 340 CPU s at tt, ss and ff against 563, 507 and 422 s for the ten-cycle run (0.98, 0.87 and 0.80 of it). At the CI runs' rate (191-205 s for the ten-cycle run) that is about 165-200 s, against 54-61 s for the earlier drift run. Each bench run's total, scaled by its ten-cycle run's CPU against the CI run's, comes to about 602, 592 and 573 CPU s (9.6-10.0 minutes) at tt, ss and ff, above the bench's 9.5-minute line in the plan. A run at tt of commit a3ca505, on a less loaded machine, gave the same figures in 1129 CPU s, with 370 s in the drift run and 385 s in the ten-cycle run, about 590 s at the CI runs' rate.

Against the earlier anchor, which moved the model to the ten-cycle run's own frequency (commit 3a269b6: 8.1% at tt, 5.7% at ss, 3.6% at ff), the figures move by under 0.2 points, as the offsets of under 0.05 MHz predict (about 0.2 ps at pair 12 at tt).

With the pump running, the ten-cycle run's tank at tt sits below the curve and the drift by a further 0.9 MHz over the first cycle after the first pair, 1.5-1.7 MHz over the next three and 0.7 MHz by the last, and most right after each pump pulse. Scratch runs at tt of the core on the IP's pump and filter, with the pump's inputs driven by the transistors' pair sequence, show part of that. It isn't carried in the model.

The runs above hold the band bank before commit e03323b scaled it (design notes, Band overlap at slow and cold). With the 26 fF bank unit of commit e03323b the CI run of commit 1d0dce7 gave model_error_pct 6.2 at tt (first pair -94.1 ps, pair 12, the last), 10.7 at ss (+120.6 ps, pair 6) and 16.9 at ff (-362.8 ps, pair 11, the last), with model_deck_offset_mhz -0.025, -0.006 and -0.038 and model_drift_mhz -2.04, -2.63 and -1.93.

Without the drift (commit fe2e9b0) the model read 19.7% at tt (pair 12, +0.3 ps in the model), 10.3% at ss and 3.0% at ff (pair 4, -88.0 ps on transistors, -83.1 ps in the model). The drift takes most of the difference at tt and ss.

## Model against the whole transistor run

The ten cycles end 60 ns after release, while the loop settles over hundreds of ns. `make loop-model` therefore runs the model, fitted at tt, from the start of the whole transistor run of `make loop` (about 600 ns from preset codes, first pair about 150 ps apart) and compares every pair of the two runs. It reads that run's own files (its header and netlist, step 1's tuning table, chain delay, fb rise time and capacitance on vctrl, its stimulus and reference, its start file and its 10 ps table), so `make loop` must run first, and the target stops with a message naming the missing file otherwise. It makes the pump, pairs and filter fits and a drift run as step 4 does, the drift run with the whole run's stimulus, reference and start of vctrl, and runs outside signoff and outside CI, in `build/loop_model/tt_1v20_27C`.

Overshoot and settling are judged about each run's own final error (the mean of its last 20 pairs), because both settle to a static error of about 18 ps. The overshoot is the largest excursion past that error on the far side from the first pair, and the settling time is the time from the first pair to the first pair from which every error stays within 20 ps of the final one. The largest difference over the run is taken as model_error_pct is, as a share of the first pair's error.

```
make loop
make loop-model
```

| Figure | Transistors | Model |
|---|---|---|
| Overshoot past the final error | 19.4 ps at pair 15 (14.7% of the step to it) | 21.5 ps at pair 18 (16.3%) |
| Within 20 ps of the final error, from the first pair | 30 ns | 110 ns |
| Final error, mean of the last 20 pairs | 17.62 ps | 17.95 ps |
| Largest difference over the 99 pairs | 4.9 ps at pair 26, 3.3% of the 150.2 ps first pair | |

The table above is from the bank before commit e03323b. With the present bank, `make loop` from a fresh clone of commit e03323b and `make loop-model` on its run give an overshoot of 38.4 ps at pair 15 on transistors against 41.7 ps at pair 17 in the model, settling within 20 ps of the final error from 155 and 190 ns, final errors of 17.05 and 17.50 ps, and a largest difference of 7.1 ps at pair 30, 4.7% of the 150.1 ps first pair.
| Frequency before release, less the drift run's | -0.027 MHz | |
| CPU | 4094 s for the whole run | 2588 s (drift run 2536 s, fits 30 s, model 23 s) |

These figures come from `make loop-model` at commit 4838ee8 (tclsh benches/loop.tcl --whole-model on the run of `make loop`, schematic, tt_1v20_27C), 2632 s of wall time on a loaded machine. The whole run is `make loop` at commit 83755f2, whose deck is unchanged since (its 3 ps step now comes from the bench's one setting), and it gave the README's figures (lock in 33.8 ns from a 150.2 ps first pair, 17.7 ps static phase error) in 4094 CPU s on the same loaded machine. The model's own fits of this run differ from the bench's at tt only where the first pair sets them: the pump's pairs span +150 to -50 ps and give 517 uA a ps with -19.5 ps of skew.

Over the whole run the model stays within 4.9 ps of the transistors, 3.3% of the first pair. Both runs pass zero at pair 13-14 and undershoot their final error by about 20 ps. The transistors then turn back sooner, so from pair 20 to 35 they lie 3.4-4.9 ps above the model, and from pair 60 on the two agree within 0.8 ps. The settling times differ by 80 ns only because the model's undershoot passes the 20 ps window by 1.5 ps while the transistors' stays 0.6 ps inside it, so that figure turns on a fraction of a ps and the overshoots, 19.4 and 21.5 ps, are the better comparison.

The pump's replica lag (about 100 ns) leaves a cycle-to-cycle memory of 3.5, 2.3 and 1.5 fC after a 90 ps cycle, which the memoryless model leaves out. Everything the model leaves out, that memory among it, moves the response by at most 4.9 ps over the run, in the slow return after the undershoot and not in the first swing. The whole-run difference is 3.3%, far below 20%, so the memory is not added to the model.

## Logic bench model

The logic bench (`benches/logic.tcl`, command bench `logic`) runs the product logic through d_cosim with Icarus around a behavioural loop, and checks what the sequencer does in nine cases, two of them in two runs. It first runs the block fits of `scripts/logic_fit.tcl` and one AC run of the IP's loop filter at the signoff corner, then fills `benches/logic/loop.sp` from them. Every delay and current comes from the fit, so no XSPICE default of 1 ns is left in the deck.

| Part | Model | Values |
|---|---|---|
| Reference | `d_osc`, its frequency set from the control script | 195-205 MHz, steps and phase steps by `alter` at a stop |
| clk_logic | `d_fdiv` by 2 on ref | logic clock delay |
| Oscillator and divider chain | `logic_vco.va` | fitted 1/f^2 model of the band bits, vctrl and amplitude |
| fb edges | `oneshot` on the oscillator's time left, `adc_bridge` | steady delay of the chain |
| fb /2 | `d_fdiv` | fb_div2 delay |
| Release | `d_dff` on ref, data div_rst | retime delay |
| PFD | two `d_dff` reset through an inertial `d_and`, held by chain_rst | clock-to-output delay and reset pulse |
| Lock window | a `d_dff` sampling up after ref, one sampling dn after fb | window edges early and late |
| Tank amplitude | `table2D` against tail and band code, then 1 kOhm and 2 pF | fitted table, scaled in the failed-calibration cases |
| Comparator | `d_dff` on the falling edge of clk_logic, cleared while det_en is low | target 0.5 + k 0.4/15 V |
| Charge pump | two `table2D`, current against vctrl and switch level | fitted up and down currents at icp_sel 1 |
| Hold switch | B-source conductance to vpreset | 1 kOhm, vpreset from the fit |
| Loop filter | R, C1 and C2 from the IP's own loop_filter and vctrl wiring | measured at the corner, with the fitted varactor on vctrl |

### Oscillator

`logic_vco.va` takes 1/f^2 = p0 + c0 b0 + c1 b1 + c2 b2 + c3 b3 + q1 v + q2 v^2 + q3 v^3 + h A, with the band bits b0-b3, vctrl clamped to the fitted range and the lagged tank amplitude A. The divided phase is the nominal phase, from the time since release (`elapsed`, a ramp that trapezoidal steps follow exactly), plus the angle of a bounded quadrature state turning at the offset of the divided frequency from nominal. That offset is a few percent at most, and it is pre-warped for the maximum step (`step`), so steps of 2 ns keep the phase accurate.

While chain_rst is high, `elapsed` is 0 and the state (1, 0). The phase starts at `phase0`, set from the fitted release delay at the nominal frequency. Within a horizon before each rising edge of fb the model raises `arm` and gives the time left on `remaining`, and a `oneshot` counts that time out and ends on a breakpoint of its own, so fb rises to 1 ps without short steps. While hold is high the logic only counts fb, and the cheaper `coarse` window gives fb at the first time point after each edge.

| Parameter | Meaning |
|---|---|
| p0, c0-c3, q1-q3, h, vmin, vmax | fitted 1/f^2 model |
| divide, nominal | divide ratio (32) and the nominal divided frequency |
| phase0, arm_time | start phase, and the time after release before which no edge is armed |
| horizon | time before an edge at which it is armed, longer than the maximum step |
| step | maximum step, for the pre-warp and the hold pull |

### Simulation

d_cosim cannot take back a time step, and a rejected step that held an input of the logic ran Icarus ahead of ngspice ("time reversal"). The deck therefore turns the truncation-error limit off (`xtrtol=1000`), allows 50 iterations a point, and puts a time point on every clk_logic edge. The maximum step of 2 ns and the breakpoints of the digital edges into the analog parts set the steps. The comparator decides 5 ps after the falling edge, because the bridge on the amplitude reads it only at time points.

Each case runs from its own folder. The control script stops the transient on a condition (locked, unlocked, held, released, calibrating, a time or a number of logic cycles), changes a DC source with `alter` and resumes, always within the case's simulated-time limit. A register write sets the address and data sources and toggles a request, which the deck turns into one write pulse from a falling edge of clk_logic to the next. A register read sets only the address and waits four logic cycles. The records are the logic signals with reg_rdata as VCD (`eprvcd`), and vctrl, the oscillator frequency and the amplitude every 5 ns.

### Cases

| Case | Stimulus | Checks |
|---|---|---|
| 1 | 200 MHz, full 6400-cycle bias wait | No band or tail change before 6400 logic cycles. Calibration in band 8, a search at its code, calibration, recount and release. cal_done without cal_fail. The band reaches the reference at 0.35-0.85 V by the model, the tail is the lowest code at or above target or one more, locked rises and vctrl stays in the window. |
| 2 | 205 MHz, and 195 MHz at the start of case 7 | as case 1 after the wait |
| 3 | a reference at which four search trials end in a band that can't reach it and the fifth moves one band | as case 2, and the loop does not end in the four-trial band |
| 4 | a reference between two bands at which the count after calibration must move the band, widened past 195-205 MHz when the bank allows no such reference there | the move happens, the sequence ends with no second move and one more calibration, and the loop locks |
| 5 | the model amplitude scaled to 80% of the target at full scale, and to 125% of the 0.5 V target at code 0 | cal_fail with the tail at 63, and at 0 |
| 6 | a target write during the search, a target write and a band write in manual mode after lock, a band write during that calibration | held writes apply at the next calibration before release, later writes hold the loop at once, no code moves during a sweep, every tail matches its target |
| 7 | 195 MHz, then 205 MHz, then a 2 ns phase step | After the frequency step, loss of lock, a new search without the bias wait and lock in another band. After the phase step, a loss through win_bad and a new lock with no new search. |
| 8 | 200 MHz, then 0.18% beyond the reach of the band locked in, and in a second run 0.095% beyond | as case 2 before the step. A new search within 1200 logic cycles of the step, as case 2 after it in a lower band, then 1024 logic cycles with locked high, no new sequence and no cycle slip of fb against the reference |
| 9 | 2% above the reach of band 0, then after a CTRL restart 2% below that of band 15 | the search stops in band 0, and then in band 15, within 4000 logic cycles of its first calibration. STATUS read through the register port shows bit 7 without bit 0 at the stop and 1200 logic cycles later, with no release, code change or calibration in between, the tail at 23, det_en low, hold high and cp_en low. |

Cases 1 and 7 run the logic with the full bias wait. The others run `build/logic/coilclk_ctrl_short.vvp`, which waits 64 cycles. The bench chooses the references of cases 3 and 4 from the model on a 20 kHz grid, and those of cases 8 and 9 from the reach of the fitted bands at their calibrated tails over the fitted control range (0.2-1.0 V).

### Running it

```
signoff sim signoff/coilclk.toml logic --corner tt_1v20_27C -j 1
```

The run folder holds each case's deck, log, `logic.vcd` and `analog.txt`. You can run a case's `loop.sp` by hand from its folder with `ngspice -b loop.sp`. With arguments, `benches/logic.tcl` runs only the cases named (for example `case3 case4`).

The planted fault `tests/faults/comparator_sense.patch` reads the comparator with its sense inverted at a calibration's first decision, and the bench must fail on it.

### Results

The figures below come from the model, fitted at tt_1v20_27C (`signoff sim signoff/coilclk.toml logic --corner tt_1v20_27C -j 1` at commit fbe9060). vctrl in lock is the simulated value, with the model's own solution in parentheses. Lock comes 128 clean logic cycles after win_bad clears, about 1.3 us after release.

| Case | Reference | Band, tail | vctrl in lock | Release to lock | First fb edge against ref | CPU |
|---|---|---|---|---|---|---|
| 1 | 200 MHz | 8, 25 | 0.584 V (0.584 V) | 1.29 us (101.00 us from reset) | -64 ps | 18.1 s for 102 us |
| 2 | 205 MHz | 6, 23 | 0.586 V (0.586 V) | 1.26 us | -48 ps | 9.7 s for 38 us |
| 2 | 195 MHz | 10, 27 | 0.554 V (0.554 V) | 1.32 us | -88 ps | in case 7 |
| 3 | 202.26 MHz, four trials end in band 6 | 7, 24 | 0.576 V (0.576 V) | 1.28 us | -59 ps | 10.2 s for 39 us |
| 4 | 215.00 MHz, band 2 counted 4.57 fast | 3, 20 after one move | 0.691 V (0.694 V) | 1.19 us | +10 ps | 10.6 s for 37 us |
| 5 | 200 MHz, weak tank | 9, 63 with cal_fail | | | | 7.2 s for 37 us |
| 5 | 200 MHz, strong tank, target 0 | 8, 0 with cal_fail | | | | 7.3 s for 37 us |
| 6 | 200 MHz, writes | 9, 20 in manual mode at target 8 | | 1.29 us | | 16.5 s for 44 us |
| 7 | 195 MHz, then 205 MHz | 10, then 6, 23 | | 40.35 us after the step (new search after 337 logic cycles), 1.34 us after a 2.03 ns phase step | | 36.9 s for 147 us |
| 8 | 200 MHz, then 204.994 MHz, 0.18% beyond band 8's reach of 204.626 MHz | 8, then 6, 23 | 0.586 V (0.586 V) | 41.1 us after the step (new search after 521 logic cycles), no slip for 1024 logic cycles | | 48.7 s for 89 us |
| 8 | 200 MHz, then 204.820 MHz, 0.095% beyond | 8, then 6, 23 | 0.572 V (0.572 V) | 41.15 us after the step (new search after 522 logic cycles), no slip for 1024 logic cycles | | 45.5 s for 89 us |
| 9 | 234.10 MHz, 2% above band 0's reach, then 178.73 MHz, 2% below band 15's | stopped in 0, then in 15, tail 23, STATUS 0xe0 | | no release, stopped 3568 and 3758 logic cycles after the first calibration and watched 1200 more | | 21.6 s for 103 us |

Between 195 and 205 MHz no reference at which the search keeps its band by half a count leaves the count after calibration more than 3.63 edges off (203.84 MHz, printed as range_move_counts), against 4.2 for a certain move, so case 4 runs at 215 MHz, where the move is certain and leaves the new band furthest off within 185-215 MHz. The eleven runs took 232.3 CPU s and the bench 409.8 CPU s in all, of which the block fits took 177.2 s, on a machine shared with other runs. The same fits took 91.1 s in the run of commit b32fe26, so on a machine to itself the bench would take about 215 CPU s (scaled by the fits). A running loop costs the model about ten times the CPU of a held one, so the drift runs spend most of theirs in the slip before the new search and in the 1024 cycles watched after the new lock. The release errors are the model's, from the fitted release and retime delays. The transistor chain's own release error is an open item (release_phase_error).
