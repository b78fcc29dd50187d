# coilclk build and run

SIGNOFF ?= signoff
CONFIG := signoff/coilclk.toml
CROSSINGS := signoff/coilclk_crossings.toml
CORNER ?= tt_1v20_27C
IVERILOG ?= iverilog
OPENVAF ?= openvaf

LOGIC_SOURCES := $(wildcard logic/*.sv)
VA_SOURCES := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VA_SOURCES))

.PHONY: all deps build logic models test loop loop-model vco model amplitude amplitude-mean offset signoff crossings plots clean

all: build

# Install what the flow needs on a fresh machine
deps:
	@sh scripts/install_deps.sh

build: logic models

# Compile the logic for co-simulation
# The transistor benches start from a settled operating point and write their band during the
# bias wait, with the amplitude bench's switch terminals settled by initial condition, so their
# copy waits 6 logic cycles for the bias instead of 6400 and 1 after a band change instead of 100.
logic: build/logic/coilclk_ctrl.vvp build/logic/coilclk_ctrl_bench.vvp build/logic/coilclk_ctrl_short.vvp

build/logic/coilclk_ctrl.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s coilclk_ctrl -o $@ $(LOGIC_SOURCES)

build/logic/coilclk_ctrl_bench.vvp: $(LOGIC_SOURCES) Makefile
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s coilclk_ctrl -P coilclk_ctrl.BIAS_WAIT=6 -P coilclk_ctrl.BAND_WAIT=1 -o $@ $(LOGIC_SOURCES)

# Of the logic bench's cases only the cold start, which checks the bias wait, and the loss of
# lock, which must tell a new search from one after the wait, need the full wait. The others run
# a copy that waits 64 cycles, long enough for the writes they make before the sequence, and each
# saves 63 us of simulated time.
build/logic/coilclk_ctrl_short.vvp: $(LOGIC_SOURCES) Makefile
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s coilclk_ctrl -P coilclk_ctrl.BIAS_WAIT=64 -o $@ $(LOGIC_SOURCES)

# Compile the Verilog-A models
models: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# The whole loop is too long for CI, so it has its own configuration
loop: deps build
	@SIGNOFF=$(SIGNOFF) sh scripts/whole_loop.sh $(CORNER)

# The model, fitted at tt, against the whole transistor run of make loop, which must run first
loop-model: build
	tclsh benches/loop.tcl --whole-model $(WHOLE_RUN)

vco: deps build
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

# Block fits, phase margin and jitter estimate
model: deps build
	$(SIGNOFF) sim $(CONFIG) model --corner $(CORNER)

# One calibration on transistors in band 9
amplitude: deps build
	$(SIGNOFF) sim $(CONFIG) amplitude --corner $(CORNER) --at band=9 --samples 0

# Mean and worst signed amplitude error a corner over the 16 bands of the last run
# Set AMPLITUDE_RESULTS=build/signoff/coilclk.sim.amplitude after a signoff sim of the bench.
AMPLITUDE_RESULTS ?= build/signoff/coilclk
# Spread of the detection path's trip, 30 mismatch samples at tt
offset: deps build
	$(SIGNOFF) sim benches/blocks.toml amp_trip --corner tt_1v20_27C --samples 30

amplitude-mean:
	tclsh scripts/amplitude_mean.tcl $(AMPLITUDE_RESULTS)

# Run the project's tests, then the whole sign-off and the amplitude error a corner
# The crossings' two runs take one core beside the main sign-off, one after the other, and their
# log is printed after it. With a core each, in a CI run with two more simulations beside it, the
# main run's loop bench passed its 30-minute time-out on eight cores.
test: deps build
	@status=0; tclsh tests/run.tcl || status=1; \
	mkdir -p build; $(SIGNOFF) run $(CROSSINGS) -j 1 > build/crossings.log 2>&1 & crossings=$$!; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	wait $$crossings || status=1; cat build/crossings.log; \
	tclsh scripts/amplitude_mean.tcl build/signoff/coilclk || status=1; \
	tclsh scripts/bench_cpu.tcl build/signoff/coilclk || status=1; \
	tclsh scripts/bench_cpu.tcl build/signoff/coilclk_crossings || status=1; exit $$status

signoff: build
	$(SIGNOFF) run $(CONFIG)
	$(SIGNOFF) run $(CROSSINGS)

# Tuning range at slow devices with best-case passives, one run a temperature
crossings: deps build
	$(SIGNOFF) run $(CROSSINGS)

# Redraw the committed plots from the last runs at tt
WHOLE_RUN := build/signoff/whole_loop.sim.loop/spec/loop/tt_1v20_27C
SETTLE_RUN := build/signoff/coilclk.sim.loop/spec/loop/tt_1v20_27C
VCO_RUN := build/signoff/coilclk.sim.vco/spec/vco/tt_1v20_27C
AMPLITUDE_RUN := build/signoff/coilclk.sim.amplitude/spec/amplitude/tt_1v20_27C_band_9.0
MODEL_RUN := build/signoff/coilclk.sim.model/spec/model/tt_1v20_27C
# Name the runs in the titles, for example PLOT_RUN="CI run of commit abc1234"
PLOT_RUN ?= local run
WHOLE_PLOT_RUN ?= $(PLOT_RUN)
plots:
	tclsh scripts/plot_lock.tcl $(SETTLE_RUN)/settle_vctrl.txt $(SETTLE_RUN)/settle_phase_error.txt doc/lock_settle_tt.png "loop bench settling run, tt_1v20_27C, fitted oscillator and dividers, transistor PFD, pump and filter, $(PLOT_RUN)"
	tclsh scripts/plot_lock.tcl $(WHOLE_RUN)/whole_vctrl.txt $(WHOLE_RUN)/whole_phase_error.txt doc/lock_whole_tt.png "whole transistor loop, tt_1v20_27C, schematic, $(WHOLE_PLOT_RUN)"
	tclsh scripts/plot_tuning.tcl $(VCO_RUN)/vco_tuning.txt doc/tuning_tt.png "vco bench, tt_1v20_27C, schematic, calibrated tail code at the reset target, $(PLOT_RUN)"
	tclsh scripts/plot_amplitude.tcl $(AMPLITUDE_RUN) 1.2 0.7933 doc/amplitude_tt.png "amplitude bench, tt_1v20_27C, band 9, code 11, schematic, $(PLOT_RUN)"
	tclsh scripts/plot_noise.tcl $(MODEL_RUN)/noise/phase_noise.txt $(MODEL_RUN)/noise/oscillator.txt doc/phase_noise_tt.png "model bench, tt_1v20_27C, estimate from schematic device noise, $(PLOT_RUN)"

clean:
	rm -rf build
