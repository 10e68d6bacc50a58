# Lakhv: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lakhv.toml
CORNERS := tt ss_hot ss_cold ff_cold
BLOCKS := circuits/lakhv_clkdrv.spice circuits/lakhv_pump.spice circuits/lakhv_divider.spice \
          circuits/lakhv_comp.spice circuits/lakhv_level.spice circuits/lakhv.spice
STRESS_BENCHES := hvgen levels pump_load pump_open rereset rstn_pulse

export TMPDIR := /tmp

comma := ,
space := $(subst ,, )

.PHONY: all build python typ typ_transistors corners mc crossings hold hold_ss_hot hold_ff_hot test unit signoff layout model flow clean

all: build

# Python packages of the benches and tests, installed once
python:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy scipy pytest

CTRL := build/ctrl/lakhv_ctrl.spice build/ctrl/lakhv_ctrl_cosim.spice build/ctrl/lakhv_ctrl_cosim.vvp

build: python $(CTRL) $(STRESS_BENCHES:%=build/stress/%.inc) build/layout/lakhv_pump.gds

# transistor netlist and its co-simulated twin, from one synthesis
$(CTRL) &: rtl/lakhv_ctrl.sv rtl/netlist.py
	$(PYTHON) rtl/netlist.py --output build/ctrl/lakhv_ctrl.spice

# the controller is 1.8 V logic, left out of the 5 V ratings
build/stress/%.inc: benches/%.sp benches/stress.py $(BLOCKS)
	$(PYTHON) benches/stress.py $< --circuits $(BLOCKS) --skip lakhv_ctrl --output $@

typ: build
	$(SIGNOFF) sim $(CONFIG) hvgen --corner tt

# the same with the controller as the kit's transistors, outside CI (about 45 CPU minutes)
typ_transistors: build
	$(SIGNOFF) sim $(CONFIG) hvgen --corner tt --at ctrl_cosim=0 --out build/typ_transistors

corners: build
	$(SIGNOFF) sim $(CONFIG) hvgen --corner $(subst $(space),$(comma),$(CORNERS))

# comparator trim and divider over 30 fixed-seed mismatch samples at every corner
mc: build
	$(SIGNOFF) sim $(CONFIG) trim divider --corner $(subst $(space),$(comma),$(CORNERS)) --samples 30

unit: python
	$(PYTHON) -m pytest -q tests

# Both configurations and the capm.10 check run even when one of them fails.
signoff: build
	status=0; \
	$(PYTHON) layout/capm10.py build/layout/lakhv_pump.gds || status=1; \
	$(SIGNOFF) run signoff/lakhv_pump.toml || status=1; \
	$(SIGNOFF) run $(CONFIG) || status=1; \
	exit $$status

test: build unit signoff

# the pump drawn, its capm.10 check from the kit's full deck, then its own sign-off
layout: build/layout/lakhv_pump.gds
	$(PYTHON) layout/capm10.py build/layout/lakhv_pump.gds
	$(SIGNOFF) run signoff/lakhv_pump.toml

build/layout/lakhv_pump.gds: layout/lakhv_pump.py
	$(or $(PYTHON_EXE),$(PYTHON)) layout/lakhv_pump.py

# Each block's shortest bench at the crossings of the specification's ranges, and PEN against
# the clock driver's latch at release with the fastest and the slowest level shifter, outside CI
CROSS_BENCHES := clkdrv pump_load divider comp_delay bias_start
crossings: build
	$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner ss_cold --at vdd=3.6 --out build/crossings/ss_cold_3v6
	$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner ff_cold --at vdd=2.7 --at temp=125 --out build/crossings/ff_hot_2v7
	$(SIGNOFF) sim benches/crossings.toml $(CROSS_BENCHES) --corner ss_rc_low,ff_rc_high --out build/crossings/passives
	$(SIGNOFF) sim benches/crossings.toml release --corner ff_cold --out build/crossings/release
	$(SIGNOFF) sim benches/crossings.toml release --corner ff_cold --at vdd=2.7 --out build/crossings/release_2v7
	$(SIGNOFF) sim benches/crossings.toml release --corner ss_cold --at vdd=3.6 --out build/crossings/release_slow

# The divider bench held for 2 ms at 125 C, slow and fast, outside CI (make -j2 hold runs both
# points at once)
hold: hold_ss_hot hold_ff_hot

hold_ss_hot: build
	$(SIGNOFF) sim benches/crossings.toml hold --corner ss_hot --at thold=2m --out build/hold/ss_hot

hold_ff_hot: build
	$(SIGNOFF) sim benches/crossings.toml hold --corner ff_cold --at vdd=2.7 --at temp=125 --at vddl=1.6 \
	    --at thold=2m --out build/hold/ff_hot_2v7

# the controller through the stock OpenROAD flow in build/flow, printing violations and slacks
flow:
	$(PYTHON) flow/run.py

# The model at one point from its own block benches. CORNER names the corner whose process
# and logic supply are taken, and VDD, TEMP, LOAD (in A) and LEVEL (0 to 15) are set over it.
VDD ?= 3.3
TEMP ?= 27
LOAD ?= 10e-6
LEVEL ?= 10
CORNER ?= tt
model: python build/layout/lakhv_pump.gds
	rm -rf build/model/point
	$(SIGNOFF) sim benches/model.toml model_point --corner $(CORNER) --at vdd=$(VDD) --at temp=$(TEMP) \
	    --at load=$(LOAD) --at level=$(LEVEL) --out build/model/point
	@cat build/model/point/spec/model_point/*/summary.txt

clean:
	rm -rf build
