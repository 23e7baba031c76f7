# lervik-sizer

lervik-sizer sizes, draws and characterises switched-capacitor sensor front ends on SkyWater SKY130 (sky130A). Its first block is the first integrator of a capacitive-to-digital delta-sigma converter: a fully differential folded-cascode OTA with a PMOS input pair and a switched-capacitor CMFB, with the sensor capacitor Cx sampled against an on-chip Cref on two-phase clocks. It uses only the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`, and works from 1.62 to 1.98 V and from -40 to 125 C.

The specification is read from `specs/first_integrator.toml` into a frozen `Specification`. The sizes of every device group are held in one frozen `Sizes` instance, from which independent writers produce the SPICE subcircuits (jinja2 templates of kit devices) and the GDS (drawn with klayout.db from the project's own MOSFET, dummy and tap-ring primitives). The LEF is written from the GDS. The sizer starts from ngspice tables of both kit transistors at every corner and temperature, with a lookup by gm/ID. This release draws the OTA's two matched cells, `input_pair` and `sink_mirror`, from first-cut sizes, and the sizer itself comes later.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the gm/ID and switch tables and every netlist, GDS and LEF from the default specification into `build/` |
| `make tables` | builds only the tables in `build/tables` and their plots in `build/plots` |
| `make test` | runs the tests (pytest) |
| `make views` | copies the built LEF and netlists into `views/`, which sign-off compares with each new build |
| `make signoff` | builds, then runs the sign-off |
| `bash .ci/run` | the CI: installs, builds, tests, signs off and prints `signoff/pending` |

The command line behind `make` is `python3 -m lervik_sizer STEP [--spec FILE] [--build FOLDER]`, with the steps `spec`, `tables`, `netlist`, `layout`, `lef` and `build`, and `--jobs N` for the number of ngspice runs at once (the default is the number of cores). A specification that can't be read, or that has an unknown or missing key, a value in the wrong unit or one outside its physical range, stops it with a message that names the key and a non-zero exit, before anything is written.

## Tools

The project needs Python 3.11 with numpy, scipy, sympy, pandas, jinja2, klayout, matplotlib and pytest, all installed from PyPI by `.ci/run`. It also needs ngspice, KLayout, Magic and netgen with the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`.

`signoff run signoff/first_integrator.toml` is the project's sign-off. It runs the kit's DRC decks, LVS, extraction and the LEF checks on every cell, compares the committed views and holds the benches against the locked specification in `signoff/first_integrator.limits.toml`. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and that list is printed by the CI.

## Cells

| Cell | Ports | Content |
|---|---|---|
| `input_pair` | `inp inn drain_p drain_n tail` | PMOS pair, common-centroid in two rows (ABBA over BAAB), one dummy at each row end, in its own n-well tied to `tail` by an n-tap ring |
| `sink_mirror` | `drain_p drain_n vbn cmfb vss` | the two NMOS folding sinks, each a fixed part on `vbn` and a part on `cmfb`, interdigitated in four rows with the middle rows mirrored, one dummy at each row end, in a p-tap ring on `vss` |

The ports of both cells are met3 columns that run across the cell from bottom to top edge. Their labels sit at the top edge.

## Viewing a layout

After `make`, open a cell with the kit's layer colours:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/input_pair.gds

## Documents

`doc/design.rst` describes the built cells, their first-cut sizes and the rules that bind the parts not built yet. `doc/design_review.rst` holds the project's table of the findings against the plan, with the test or run that covers each one. `make first-cut` reruns the sweep behind the first-cut sizes, and `python3 -m lervik_sizer.tables.report` prints the headroom, worst-corner and switch figures of the built tables.
