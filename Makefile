# ============================================================================
# Makefile: every view of drover-cells built from source
# ============================================================================

PYTHON_BASE ?= python3.11
VENV        := .venv
PYTHON      := $(VENV)/bin/python
BUILD       := build
CELLS       := caparray ota nmos_test pmos_test pair_test mirror_test res_test inverter_test switch_test clock_buffers nand_test nor_test \
               select_column select_row_test
TESTCELLS   := nmos_test pmos_test pair_test mirror_test res_test inverter_test switch_test clock_buffers nand_test nor_test \
               select_column select_row_test

KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: all venv netlist layout lef lef-ota extract sim signoff test gmid check-headroom check-rings prelayout plots clean

all: venv layout sim lef signoff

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
         $(BUILD)/gds/integrator.gds $(TESTCELLS:%=$(BUILD)/gds/%.gds)

netlist layout: $(VIEWS)

$(BUILD)/gds/caparray.gds: drover/caparray.py drover/primitives/mim_array.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.caparray --build $(BUILD)

OTA_SOURCES := drover/ota.py drover/sizing.py drover/gmid.py drover/primitives/*.py drover/netlist.py drover/magic.py drover/tech.py data/gmid/*.csv

$(BUILD)/spice/ota.spice: $(OTA_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.ota --build $(BUILD)

$(BUILD)/gds/ota.gds: $(OTA_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.ota --layout --build $(BUILD)

INTEGRATOR_SOURCES := drover/integrator.py drover/caparray.py drover/clocks.py drover/clock_layout.py drover/switch_column.py \
                      $(OTA_SOURCES)

$(BUILD)/spice/integrator.spice: $(INTEGRATOR_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.integrator --build $(BUILD)

$(BUILD)/gds/integrator.gds: $(INTEGRATOR_SOURCES) | $(VENV)/.done
	$(PYTHON) -m drover.integrator --layout --build $(BUILD)

$(BUILD)/gds/%_test.gds: drover/testcells.py drover/primitives/*.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.testcells $*_test --build $(BUILD)

$(BUILD)/gds/select_column.gds $(BUILD)/gds/select_row_test.gds: drover/switch_column.py drover/testcells.py drover/primitives/*.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.testcells $(basename $(notdir $@)) --build $(BUILD)

$(BUILD)/gds/clock_buffers.gds: drover/clocks.py drover/clock_layout.py drover/testcells.py drover/primitives/*.py drover/magic.py drover/tech.py drover/netlist.py | $(VENV)/.done
	$(PYTHON) -m drover.testcells clock_buffers --build $(BUILD)

lef: $(BUILD)/lef/integrator.lef

lef-ota: $(BUILD)/lef/ota.lef

# The integrator's abstract is a hand-over view: every pin must be reachable.
$(BUILD)/lef/integrator.lef: $(BUILD)/gds/integrator.gds drover/lef.py drover/magic.py drover/tech.py | $(VENV)/.done
	$(PYTHON) -m drover.lef integrator --reach --gds $< --out $@

$(BUILD)/lef/%.lef: $(BUILD)/gds/%.gds drover/lef.py drover/magic.py drover/tech.py | $(VENV)/.done
	$(PYTHON) -m drover.lef $* --gds $< --out $@

extract: layout
	signoff extract signoff/integrator.toml $(CELLS)

# ---------------------------------------------------------------------------
# Simulation netlist
# ---------------------------------------------------------------------------

COMMA      := ,
SPACE      := $(empty) $(empty)
PHASES     := ph1_n ph1_p ph1d_n ph1d_p ph2_n ph2_p ph2d_n ph2d_p
BITS       := 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14
NETWORKED  := $(PHASES) VREFP VREFN
SIM_NAMES  := topp topn $(BITS:%=bp%) $(BITS:%=bn%) $(PHASES)
SIM_LUMPED ?=
# ohms along a network within which fingers merge; the PH switch gates lie 600 to 1400 Ohm out
# and about 23 Ohm apart. A group's fingers all lie within the bound, through the reduction too,
# and the mirrored halves merge alike (1+2+3+3+3+4 on each). 5 Ohm left 771 devices, which took
# the two-core CI job past its 50 minutes; 50 Ohm leaves 594.
SIM_MERGE  := 50
SIM_REFERENCE ?=

sim: $(BUILD)/sim/integrator.spice $(BUILD)/sim/ota.spice

$(BUILD)/sim/integrator.spice: $(BUILD)/gds/integrator.gds $(BUILD)/spice/integrator.spice drover/simnet.py | $(VENV)/.done
	OMP_NUM_THREADS=1 OPENBLAS_NUM_THREADS=1 $(PYTHON) -m drover.simnet integrator --gds $< \
	    --schematic $(BUILD)/spice/integrator.spice --out $@ \
	    --networked $(subst $(SPACE),$(COMMA),$(NETWORKED)) --names $(subst $(SPACE),$(COMMA),$(SIM_NAMES)) \
	    --merge-within $(SIM_MERGE) $(if $(SIM_LUMPED),--lumped $(SIM_LUMPED)) \
	    $(if $(SIM_REFERENCE),--reference $(SIM_REFERENCE))
	@$(if $(SIM_REFERENCE),true,echo "sim: checks (a) and (b) skipped without SIM_REFERENCE; \
	    tests/test_integrator_layout.py runs them on signoff's extraction")

# OTA, lumped with its fingers merged
$(BUILD)/sim/ota.spice: $(BUILD)/gds/ota.gds $(BUILD)/spice/ota.spice drover/simnet.py | $(VENV)/.done
	$(PYTHON) -m drover.simnet ota --gds $< --schematic $(BUILD)/spice/ota.spice --out $@

# ---------------------------------------------------------------------------
# Sign-off and tests
# ---------------------------------------------------------------------------

signoff: layout sim lef
	signoff run signoff/integrator.toml

# Each test file goes to one worker, so a module fixture is built once.
# loadgroup is not used because under pytest 9.2 it ignores xdist_group.
test: layout sim
	$(PYTHON) -m pytest -q -n 2 --dist loadfile tests

check-headroom: $(BUILD)/spice/ota.spice
	$(PYTHON) -m drover.headroom $(BUILD)/spice/ota.spice --build $(BUILD)/headroom

check-rings: layout
	$(KLAYOUT_PYTHON) -m drover.rings $(BUILD)/layout/*.groups.json

prelayout: layout
	signoff extract signoff/integrator.toml ota
	$(PYTHON) -m drover.prelayout --build $(BUILD)

plots: layout
	$(KLAYOUT_PYTHON) -m drover.plot $(BUILD)/gds/ota.gds doc/ota_layout.png --size 560 880
	$(KLAYOUT_PYTHON) -m drover.plot $(BUILD)/gds/integrator.gds doc/integrator_layout.png --size 800 720

gmid: | $(VENV)/.done
	$(PYTHON) -m drover.gmid --out data/gmid

clean:
	rm -rf $(BUILD)
