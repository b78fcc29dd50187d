# coilclk build and run

SIGNOFF ?= signoff
CONFIG := signoff/coilclk.toml
CORNER ?= tt_1v20_27C
IVERILOG ?= iverilog
OPENVAF ?= openvaf

LOGIC_SOURCES := $(wildcard logic/*.sv)
VA_SOURCES := $(wildcard model/*.va)
OSDI := $(patsubst model/%.va,build/model/%.osdi,$(VA_SOURCES))

.PHONY: all deps build logic models test loop vco signoff plots clean

all: build

# Install what the flow needs on a fresh machine
deps:
	@sh scripts/install_deps.sh

build: logic models

# Compile the logic for co-simulation
logic: build/logic/coilclk_ctrl.vvp

build/logic/coilclk_ctrl.vvp: $(LOGIC_SOURCES)
	@mkdir -p $(dir $@)
	$(IVERILOG) -g2012 -s coilclk_ctrl -o $@ $(LOGIC_SOURCES)

# Compile the Verilog-A models
models: $(OSDI)

build/model/%.osdi: model/%.va
	@mkdir -p $(dir $@)
	$(OPENVAF) $< -o $@

# The whole loop is too long for CI, so it has its own configuration
loop: deps build
	$(SIGNOFF) sim benches/whole_loop.toml loop --corner $(CORNER)

vco: deps build
	$(SIGNOFF) sim $(CONFIG) vco --corner $(CORNER)

# Run the project's tests, then the whole sign-off
test: deps build
	@status=0; tclsh tests/run.tcl || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; exit $$status

signoff: build
	$(SIGNOFF) run $(CONFIG)

# Redraw the committed plots from the last runs at tt
LOOP_RUN := build/signoff/whole_loop.sim.loop/spec/loop/tt_1v20_27C
VCO_RUN := build/signoff/coilclk.sim.vco/spec/vco/tt_1v20_27C
plots:
	tclsh scripts/plot_lock.tcl $(LOOP_RUN) doc/lock_tt.png "loop bench, tt_1v20_27C, schematic"
	tclsh scripts/plot_tuning.tcl $(VCO_RUN)/vco_tuning.txt doc/tuning_tt.png "vco bench, tt_1v20_27C, schematic, tail at full scale"

clean:
	rm -rf build
