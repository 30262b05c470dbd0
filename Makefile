# ============================================================================
# Makefile: every view of drover-cells built from source
# ============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
BUILD       := build
CELLS       := caparray ota nmos_test pmos_test pair_test mirror_test res_test inverter_test switch_test
TESTCELLS   := nmos_test pmos_test pair_test mirror_test res_test inverter_test switch_test

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all venv netlist layout lef extract signoff test gmid check-headroom check-rings prelayout plots clean

all: venv layout signoff

# ---------------------------------------------------------------------------
# Python environment
# ---------------------------------------------------------------------------

venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	$(PYTHON_BASE) -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# ---------------------------------------------------------------------------
# Views
# ---------------------------------------------------------------------------

VIEWS := $(BUILD)/gds/caparray.gds $(BUILD)/spice/ota.spice $(BUILD)/gds/ota.gds $(BUILD)/spice/integrator.spice \
         $(TESTCELLS:%=$(BUILD)/gds/%.gds)

netlist layout: $(VIEWS)

$(BUILD)/gds/caparray.gds: drover/caparray.py drover/primitives/mim_array.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.caparray --build $(BUILD)

OTA_SOURCES := drover/ota.py drover/sizing.py drover/gmid.py drover/primitives/*.py drover/netlist.py drover/magic.py drover/tech.py data/gmid/*.csv

$(BUILD)/spice/ota.spice: $(OTA_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.ota --build $(BUILD)

$(BUILD)/gds/ota.gds: $(OTA_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.ota --layout --build $(BUILD)

$(BUILD)/spice/integrator.spice: drover/integrator.py drover/caparray.py drover/clocks.py $(OTA_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.integrator --build $(BUILD)

$(BUILD)/gds/%_test.gds: drover/testcells.py drover/primitives/*.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.testcells $*_test --build $(BUILD)

lef:
	@echo "lef: no LEF view until the integrator is laid out (caparray has none)"

extract: layout
	signoff extract signoff/integrator.toml $(CELLS)

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: layout
	signoff run signoff/integrator.toml

test: layout
	$(PYTHON) -m pytest -q tests

check-headroom: $(BUILD)/spice/ota.spice
	$(PYTHON) -m drover.headroom $(BUILD)/spice/ota.spice --build $(BUILD)/headroom

check-rings: layout
	$(KLAYOUT_PYTHON) -m drover.rings $(BUILD)/layout/*.groups.json

prelayout: layout
	signoff extract signoff/integrator.toml ota
	$(PYTHON) -m drover.prelayout --build $(BUILD)

plots: layout
	$(KLAYOUT_PYTHON) -m drover.plot $(BUILD)/gds/ota.gds doc/ota_layout.png --size 560 880

gmid: | $(VENV)/.done
	$(PYTHON) -m drover.gmid --out data/gmid

clean:
	rm -rf $(BUILD)
