# drover-cells

drover-cells designs the low-noise front end of a discrete-time, feedforward, 4-bit delta-sigma modulator on SKY130 (sky130A, 1.8 V devices). The loop follows the broadband fifth-order feedforward architecture of "Broadband Sigma-Delta A/D Converters" (Chapter 5), with a 15-element unit-capacitor DAC under data weighted averaging. The first integrator carries most of the noise, matching and reference-loading budget, so it is built and signed off first.

The project is a Python library of layout primitives (package `drover`). Each primitive writes its schematic with Hdl21 and sky130-hdl21 and its layout as a Magic Tcl script. Blocks are assembled from the primitives, checked in DRC, LVS and extraction, and simulated in ngspice on their extracted netlists.

## 1 Set-up

Two commands run everything on a fresh machine of this kind (Debian with Magic, Netgen, KLayout, ngspice, Python 3.11 and the sky130A kit under `$PDK_ROOT`).

| Command | What it does |
|---|---|
| `make all` | Makes `.venv`, builds every view from source, then runs the sign-off |
| `make test` | Makes `.venv`, builds the layouts and runs the tests (pytest) |

`.ci/run` installs the packages that it uses, runs both and prints the open items.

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
| benches/cap.sp | Element weight bench on the extracted caparray |
| doc/ | Datasheets and the review table |

## 4 Python

Hdl21 and sky130-hdl21 are used only from `.venv`, which `make venv` creates from the pinned `requirements.txt`. Every netlist is written by Hdl21 from sky130-hdl21's own primitives in the kit's micrometre units, and a test fails on any model that a cell does not mean to use. Plain SPICE is used only for benches and for the behavioural decks under `tests/cases/`, where no cell netlist is written.
