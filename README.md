# coilclk

coilclk is a 6.4 GHz integer-N charge-pump LC PLL for IHP SG13G2 (1.2 V sg13_lv devices, rppd resistors, cap_cmim capacitors). It is the sampling-clock IP of a multi-GS/s ADC. It multiplies a 195-205 MHz reference by 32 into an LC oscillator at 6.24-6.56 GHz and gives the converter clock at the oscillator divided by 2, 4 or 8. The oscillator's tank amplitude is set by a digital calibration after Berny, Niknejad and Meyer ("A 1.8-GHz LC VCO With 1.3-GHz Tuning Range and Digital Amplitude Calibration", Section II-C): a peak detector and a latched comparator against a programmable reference drive a state machine, which steps the tail-current DAC down from full scale until the comparator trips and then powers the detector off.

```
 ref_in -> ref_buffer -+-> pfd --> charge_pump --> loop_filter --vctrl--> vco_core + coil --+--> cml_div2 --+--> tspc_div2 -> tspc_div2 -> cmos_div2 -> cmos_div2 --> fb
                       |    ^ \-> win_bad      ^ hold, cp_en              ^ band, tail      |    (3.2 GHz)  |     (1.6 GHz)   (0.8 GHz)                  (200 MHz)
                       |    +-----------------------------------------------------------------------------------------------------------------------------+
                       +-> cmos_div2 -> clk_logic                                           |              +--> output_buffer (/2, /4, /8) --> clk_outp, clk_outn
                                                                                            +--> peak_detector -> comparator (against amp_reference) --> cmp_out
 vref_bias: constant-gm core and MOS reference -> vref and bias currents      coilclk_ctrl (SystemVerilog, clk_logic): calibration, sequencer, lock detection, registers
```

## Results

Every figure below comes from a schematic simulation in ngspice with the kit's models. Random jitter and phase noise are not estimated yet. The run names the bench (`signoff sim signoff/coilclk.toml BENCH --corner CORNER`) or the block bench under `benches/blocks/`.

| Figure | Value | Limit | Run |
|---|---|---|---|
| Lock from preset codes with a phase error | not met: calibration failed (cal_fail), and vctrl rose to 1.14 V after release | 2000 ns at most | loop, tt_1v20_27C, schematic, 400 ns run outside CI |
| Power, tail at full scale, loop not locked | 15.1 mW | 40 mW at 6.4 GHz with /2 output | loop, tt_1v20_27C, schematic, 400 ns run outside CI |
| Whole-loop CPU cost | 8.6 CPU seconds a simulated ns | | loop, tt_1v20_27C, schematic, 400 ns run outside CI |
| Band coverage | 5.807-7.008 GHz (tt), 5.694-6.956 GHz (ss), 5.920-7.019 GHz (ff) | 6.24-6.56 GHz | vco, each corner, schematic |
| Least band overlap | 38.4% (tt), 33.3% (ss), 38.7% (ff) | 25% at least | vco, each corner, schematic |
| Oscillator gain at 6.4 GHz, full-scale tail | 211 MHz/V (tt) | | vco, tt_1v20_27C, schematic |
| Pump current, up/down mismatch over 0.35-0.85 V | 409 uA, 0.65% (tt) | | benches/blocks/pump_dc.sp, tt_1v20_27C, schematic |
| vref | 0.609 V (tt), 0.592 V (ss), 0.594 V (ff) | | benches/blocks/vref_bias_dc.sp, schematic |
| Converter clock at /2, 6.4 GHz | 806 mVpp, 49.2% duty (tt) | 400 mVpp, 45-55% | benches/blocks/clock_chain.sp, tt_1v20_27C, schematic |
| PFD reset pulse | 152-166 ps (tt), 211-231 ps (ss), 109-120 ps (ff) | | benches/blocks/pfd.sp, each corner, schematic |

The whole loop does not lock yet: in its first run the amplitude reference settled more slowly than the logic waits after enabling it, so the calibration failed at full scale (design notes, whole-loop simulation cost). Rows that are not met or not built yet are in `signoff/pending`, which CI prints. The oscillator runs from the corner's vdd_vco parameter until the LDO is built.

## Setting up and running

On a fresh machine, two commands do all the set-up. Each installs what it needs, builds the logic and models, and then runs.

| Command | What it does |
|---|---|
| `make loop` | Runs the whole loop on transistors at the typical corner, with the logic co-simulated. It takes about 8.6 CPU seconds a simulated ns, so its 1 us run from reset through calibration, release and lock takes about 2.4 CPU hours, and it stays outside CI. |
| `make test` | Runs the project's own tests, then `signoff run signoff/coilclk.toml` whole. CI (`.ci/run`) calls this. |

`make vco` runs the tuning bench at the typical corner. `make plots` redraws the committed plots from the last runs. Set `CORNER=ss_1v14_125C` or `CORNER=ff_1v26_m40C` to run another corner.

### Tools

You need these tools on the path:

- `signoff`, the sign-off command. It runs the benches at every corner and holds each figure to the specification's limits. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list.
- ngspice 45 with XSPICE, d_cosim and the Icarus library (`ivlng`), Icarus Verilog (`iverilog`, `vvp`) and OpenVAF.
- The IHP SG13G2 PDK under `$PDK_ROOT/ihp-sg13g2`.
- Tcl 8.6 with tcllib, Python 3 with NumPy, and gnuplot for the plots. `make` installs the Debian and PyPI packages when they are missing.

## Departures from the specification and the plan

- The varactor is an sg13_lv_nmos pair with rfmode=1 in inversion mode (gate on the tank, source and drain on vctrl, bulk on vss), not an accumulation-mode device. The kit's accumulation-mode varicap stops a transient above 50 C, so it can't serve from -40 C to 125 C.
- The calibration steps the tail down in coarse steps of 8 codes, then in single codes, instead of one code at a time. This is one of the faster routines that the calibration paper's Section V allows, and it keeps a calibration within 16 steps.
- The fixed tail leg is 1.3 mA, and a calibration that never trips leaves the tail at code 0 with cal_fail set.
- The loop filter is sized for the oscillator gain at the calibrated amplitude (about 320 MHz/V): 8.1 kOhm, 19 pF and 0.48 pF in total on vctrl.

These are explained in the design notes (doc/design-notes.md), and the review of the plan is in doc/design_review.rst.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits | One SPICE subcircuit a block, and the analog top level (coilclk.spice) |
| logic | The control logic, coilclk_ctrl |
| benches | The signoff benches (loop, vco) and block benches |
| model | The behavioural loop, its Verilog-A oscillator and the loop equations |
| scripts | Measurements, plots and set-up |
| signoff | The sign-off configuration, the locked limits and the pending list |
| tests | The project's own tests (`tclsh tests/run.tcl`) |
| doc | Design notes, the design review and plots |
