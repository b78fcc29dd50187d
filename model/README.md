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

`loop.py` needs Python 3 and numpy. The open-loop gain is

G(s) = (Icp / 2 pi) Z(s) (2 pi Kvco / s) exp(-s Td) / N

with Kvco in Hz/V, Z(s) the impedance of R in series with C1, in parallel with C2, and Td half a reference period plus the divider and PFD delay (3 ns). Crossover is found by bisection on |G| = 1, and the closed-loop bandwidth is the -3 dB point of G/(1 + G).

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

The closed-loop bandwidth comes out at about 1.5 times the crossover at this damping, and G/(1 + G) peaks by 1.3 dB at 2.2 MHz.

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
