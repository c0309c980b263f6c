# coctick build, tests and sign-off

SHELL := /bin/bash
VENV := build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)
export PIP_NO_CACHE_DIR := 1
export PYTHONDONTWRITEBYTECODE := 1

RTL := $(shell cat rtl/sources.f)
TOOLS := ngspice iverilog vvp yosys openroad signoff

.PHONY: all setup tools rtl test test-python test-rtl test-cosim logic-bench slips drift loop dco crossings crossing-ff-low-supply-hot crossing-ss-passives-low crossing-ff-passives-high flow signoff clean plots wire2x datasheet

all: tools rtl

# Set up a fresh machine
setup:
	@echo "setup: Debian packages"
	@if [ "$$(id -u)" = 0 ]; then apt-get update -qq && apt-get install -y -qq --no-install-recommends make python3-venv >/dev/null; fi
	@echo "setup: Python environment in $(VENV)"
	@test -x $(VENV)/bin/python || python3 -m venv $(VENV)
	@$(VENV)/bin/python -m pip install -q --upgrade pip
	@$(VENV)/bin/python -m pip install -q -r requirements.txt
	@echo "setup: done"

# Check the tools the flow runs
tools:
	@for tool in $(TOOLS); do command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@test -f $$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi || { echo "missing ASAP7 models under PDK_ROOT"; exit 1; }
	@test -f $$FLOW_HOME/Makefile -a -d $$FLOW_HOME/platforms/asap7 || { echo "missing the OpenROAD flow's asap7 platform under FLOW_HOME"; exit 1; }
	@echo "tools: $(TOOLS), the ASAP7 models and the OpenROAD flow found"

# Build the logic
rtl: build/rtl/coctick_ctrl.synth.log

build/rtl/coctick_ctrl.synth.log: $(RTL)
	@mkdir -p build/rtl
	@echo "rtl: synthesis check of coctick_ctrl"
	@yosys -q -l $@.tmp -p "read_slang $(RTL); synth -top coctick_ctrl; check -assert; \
	    select -assert-none t:\$$_DLATCH* t:\$$_SR_* t:\$$dlatch t:\$$sr; stat" >/dev/null
	@mv $@.tmp $@
	@grep -E "^ +[0-9]+ cells$$" $@ | tail -1 | sed "s/^ */rtl: coctick_ctrl has /"

test: test-python test-rtl test-cosim

test-python:
	@echo "test: Python measurement and model code"
	@python3 -m pytest -q tests

test-rtl:
	@echo "test: logic in Icarus"
	@bash tests/rtl/run.sh

test-cosim:
	@echo "test: logic co-simulated in ngspice"
	@COSIM_TIME_STEP=10p bash tests/cosim/run.sh

logic-bench:
	@python3 tests/cocotb/logic_bench.py

# Run the whole supply and temperature ramp in the logic bench at every corner's tables (not part of CI: 2 to 6
# million reference cycles a corner, about 12 to 30 minutes, one process a corner)
drift:
	@python3 tests/cocotb/logic_bench.py --whole-drift

# Show each logic bench case failing on its own planted slip, applied to a copy (not part of CI)
slips:
	@python3 tests/slips/run.py

# Run the loop bench's fits and settling run at tt and report whether the loop locked
loop:
	@python3 -m coctick.first_run

dco:
	signoff sim signoff/coctick.toml dco --corner tt

# Run the dco bench, its reset-value cold starts among it, at the specification's crossings (not part of CI):
# fast and hot at low supply, and each extreme corner's passives against its transistors. A point took 12 to 13
# ngspice CPU minutes and the three targets side by side about 13 minutes on 8 cores (make -j3 crossings)
CROSSINGS = build/crossings
crossings: crossing-ff-low-supply-hot crossing-ss-passives-low crossing-ff-passives-high

crossing-ff-low-supply-hot:
	signoff sim signoff/coctick.toml dco --corner ff --at vdd=0.665 --at temp=105 --out $(CROSSINGS)/ff_low_supply_hot

crossing-ss-passives-low:
	signoff sim signoff/coctick.toml dco --corner ss --at cscale=0.8 --at rscale=0.8 --out $(CROSSINGS)/ss_passives_low

crossing-ff-passives-high:
	signoff sim signoff/coctick.toml dco --corner ff --at cscale=1.2 --at rscale=1.2 --out $(CROSSINGS)/ff_passives_high

# Take the logic through the kit's stock OpenROAD flow into build/flow and time it at both corners
flow:
	python3 benches/flow.py

signoff:
	signoff run signoff/coctick.toml

# Run the row benches with doubled wire loads and table each row's margin
# (WIRE2X_BENCHES, WIRE2X_CORNERS, WIRE2X_TEMPS restrict it; WIRE2X_JOBS sets the runs at once;
# WIRE2X_DRAWN names the sign-off values.csv that gives the values as drawn, WIRE2X_DOUBLED_ONLY=1
# runs no point as drawn, WIRE2X_REUSE=1 reads points already run)
wire2x:
	python3 -m coctick.wire2x

clean:
	rm -rf build

# Redraw the documentation plots from the last sign-off run
plots:
	python3 -m coctick.plots

# Regenerate the datasheet's tables from a sign-off run (DATASHEET_RUN names the run, DATASHEET_FOLDER its folder)
datasheet:
	python3 -m coctick.datasheet $(or $(DATASHEET_FOLDER),build/signoff/coctick) --run "$(DATASHEET_RUN)"
