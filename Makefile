# ============================================================================
# Makefile: every view of drover-cells built from source
# ============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
BUILD       := build
CELLS       := caparray

.PHONY: all venv netlist layout lef extract signoff test clean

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

netlist layout: $(BUILD)/gds/caparray.gds

$(BUILD)/gds/caparray.gds: drover/caparray.py drover/primitives/mim_array.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.caparray --build $(BUILD)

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

clean:
	rm -rf $(BUILD)
