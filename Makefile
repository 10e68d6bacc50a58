# Lakhv: build, simulate and sign off

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/lakhv.toml
CORNERS := tt ss_hot ss_cold ff_cold
BLOCKS := circuits/lakhv_clkdrv.spice circuits/lakhv_pump.spice circuits/lakhv_divider.spice \
          circuits/lakhv_comp.spice circuits/lakhv.spice
STRESS_BENCHES := hvgen pump_load pump_open

export TMPDIR := /tmp

comma := ,
space := $(subst ,, )

.PHONY: all build python typ corners mc test unit signoff layout model clean

all: build

# Python packages of the benches and tests, installed once
python:
	@$(PYTHON) -c "import numpy, scipy, pytest" 2>/dev/null || $(PYTHON) -m pip install -q numpy scipy pytest

build: python build/ctrl/lakhv_ctrl.spice $(STRESS_BENCHES:%=build/stress/%.inc)

build/ctrl/lakhv_ctrl.spice: rtl/lakhv_ctrl.sv rtl/netlist.py
	$(PYTHON) rtl/netlist.py --output $@

# the controller is 1.8 V logic, left out of the 5 V ratings
build/stress/%.inc: benches/%.sp benches/stress.py $(BLOCKS)
	$(PYTHON) benches/stress.py $< --circuits $(BLOCKS) --skip lakhv_ctrl --output $@

typ: build
	$(SIGNOFF) sim $(CONFIG) hvgen --corner tt

corners: build
	$(SIGNOFF) sim $(CONFIG) hvgen --corner $(subst $(space),$(comma),$(CORNERS))

# comparator trim and divider over 30 fixed-seed mismatch samples at every corner
mc: build
	$(SIGNOFF) sim $(CONFIG) trim divider --corner $(subst $(space),$(comma),$(CORNERS)) --samples 30

unit: python
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run $(CONFIG)

test: build unit signoff

layout:
	@echo "make layout: the pump layout is not built yet (listed in signoff/pending)"; exit 1

model:
	@echo "make model: the model is not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
