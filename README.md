# drover-cells

drover-cells designs the low-noise front end of a discrete-time, feedforward, 4-bit delta-sigma modulator on SKY130 (sky130A, 1.8 V devices). The loop follows the broadband fifth-order feedforward architecture of "Broadband Sigma-Delta A/D Converters" (Chapter 5), with a 15-element unit-capacitor DAC under data weighted averaging. The first integrator carries most of the noise, matching and reference-loading budget, so it is built and signed off first.

The project is a Python library of layout primitives (package `drover`). Each primitive writes its schematic with Hdl21 and sky130-hdl21 and its layout as a Magic Tcl script. Blocks are assembled from the primitives, checked in DRC, LVS and extraction, and simulated in ngspice on their extracted netlists.

## 1 Set-up

Two commands run everything on a fresh machine of this kind (Debian with Magic, Netgen, KLayout, ngspice, Python 3.11 and the sky130A kit under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make all` | Makes `.venv`, builds every view from source, then runs the sign-off |
| `make test` | Makes `.venv`, builds the layouts and simulation netlists and runs the tests (pytest on two workers) |

`.ci/run` installs the packages that it uses, runs both and prints the open items. It prints the wall time of each stage, and the next table gives them from a run on a clean clone of 5ba95ea with an empty HOME, pinned to two cores (`taskset -c 0,1`). The budget is 60 minutes on two cores, and the target 50.

| Stage | Wall time | Contents |
|---|---|---|
| install | 76 s | apt packages where missing, `.venv` |
| build | 113 s | layouts, simulation netlists, LEF |
| test | 406 s | pytest on two workers (393 s, 863 tests), guard-ring check |
| signoff | 2344 s | DRC, LVS and extraction 79 s, spec 1930 s, faults 413 s |
| total | 2939 s | |

## 2 Sign-off

The project needs the machine's `signoff` command, which runs the kit's DRC, Netgen LVS, Magic extraction and the benches against the specification in `signoff/integrator.limits.toml`. Only a last line of `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item is listed in `signoff/pending`, which CI prints.

| File | Contents |
|---|---|
| signoff/integrator.limits.toml | The locked specification, never edited |
| signoff/integrator.toml | Cells, benches and the project's own rows |
| signoff/pending | Open items, each with its reason |

## 3 Layout

| Path | Contents |
|---|---|
| drover/tech.py | Layers and the kit's rules used by the generators |
| drover/magic.py | Magic Tcl writer and batch runner |
| drover/primitives/mim_array.py | Common-centroid cap_mim_m3_1 array with a dummy ring |
| drover/caparray.py | DAC and feedback capacitor array of the first integrator |
| drover/weights.py | Element weight spread, read by the cap bench |
| drover/primitives/mos.py, diff_pair.py, cascode_mirror.py | Transistor primitives: Hdl21 modules and Magic rows of fingers |
| drover/primitives/guard_ring.py, block.py | Guard rings, and the bars, tracks and rings of a cell |
| drover/primitives/floor.py | Blocks stacked in rings and joined by metal3 trunks, with the generator's short check |
| drover/primitives/wiring.py | Wiring capacitance of drawn nets, for layout-aware schematics |
| drover/primitives/resistor.py | High-sheet poly resistor, schematic and layout |
| drover/primitives/cmos_switch.py, inverter.py | Transmission gates and single-device switches, inverters |
| drover/primitives/gates.py | NAND2 and NOR2 of the reference select, schematic and layout |
| drover/primitives/stack.py | Ringed blocks stacked in a column and joined by metal3 risers |
| drover/primitives/route.py | Wires and via stacks between placed blocks |
| drover/switch_column.py | One element of the switch row: input and reference switches with their select |
| drover/testcells.py | One test cell per transistor primitive |
| drover/rings.py | Guard-ring rule check (KLayout Python) |
| drover/gmid.py | gm/ID sweeps of the kit's 1.8 V devices and the table reader |
| drover/sizing.py | gm/ID sizing of the OTA's main path |
| drover/ota.py | Telescopic OTA with its CMFB and bias, schematic and layout |
| drover/prelayout.py | ota bench on the schematic, the schematic with estimated wiring and the extraction |
| drover/plot.py | Layout picture for a datasheet (KLayout Python) |
| drover/headroom.py | VDS - VDSAT of every OTA device over the range held |
| drover/clocks.py, clock_layout.py | Clock buffers: both senses of the four phases, schematic and layout; the opening of the top-plate switches on the integrator's netlist |
| drover/integrator.py | First integrator, schematic and layout in one flat cell |
| drover/simnet.py | Simulation netlists of the integrator and the OTA: merged devices, resistor networks on named nets |
| drover/crosscheck.py | Simulation netlist against signoff's c netlist: named-net capacitance, fingers, one step |
| drover/twins.py | Couplings between the integrator's two halves against their limits |
| drover/couplings.py | Copies of a netlist with the couplings between two nets removed or moved to ground |
| drover/settling.py | Time constant of a judged step from its linear tail |
| drover/lef.py | LEF abstract of a laid-out cell (Magic) |
| data/gmid/ | gm/ID tables, generated by `make gmid` and committed |
| benches/cap.sp | Element weight bench on the extracted caparray |
| benches/ota.sp | OTA gain over the range held, bandwidth, common mode and noise |
| benches/settle.sp | Integrator settling of full-scale steps, supply and reference charge |
| benches/settle_edges.sp | Steps at the edges of the range held and the PH1 sampling error |
| benches/step.sp | One full-scale step with the settle bench's drive, for the netlist cross-check |
| views/integrator.lef | LEF abstract of the integrator, written by `make lef` and compared in the sign-off |
| doc/ | Datasheets and the review table |

Other targets: `make sim` writes the integrator's simulation netlist `build/sim/integrator.spice` (with resistor networks on the phase lines and reference buses) and its variant without networks, and the OTA's merged netlist `build/sim/ota.spice`, `make lef` writes `build/lef/integrator.lef` (copied to `views/` when the layout changes) and refuses it when a pin can't be reached from the cell's edge, `make netlist` writes `build/spice/*.spice`, `make prelayout` runs the ota bench before and after layout at tt and ss, `make check-headroom` runs the headroom check on the OTA, `make check-rings` runs the guard-ring check on every cell with a groups file (with the klayout module of `$PYTHON_EXE`), and `make gmid` regenerates the gm/ID tables.

## 4 Python

Hdl21 and sky130-hdl21 are used only from `.venv`, which `make venv` creates from the pinned `requirements.txt`. Every netlist is written by Hdl21 from sky130-hdl21's own primitives in the kit's micrometre units, and a test fails on any model that a cell does not mean to use. Plain SPICE is used only for benches and for the behavioural decks under `tests/cases/`, where no cell netlist is written.
