# lervik-sizer

lervik-sizer sizes, draws and characterises switched-capacitor sensor front ends on SkyWater SKY130 (sky130A). Its first block is the first integrator of a capacitive-to-digital delta-sigma converter: a chopped, fully differential folded-cascode OTA with a PMOS input pair and a switched-capacitor CMFB, with the sensor capacitor Cx sampled against an on-chip Cref on two-phase clocks. It uses only the kit's `nfet_01v8`, `pfet_01v8` and `cap_mim_m3_1`, and works from 1.62 to 1.98 V and from -40 to 125 C.

The specification in `specs/first_integrator.toml` holds the design inputs and is read into a frozen `Specification`. The limits of the rows are read from `signoff/first_integrator.limits.toml` alone. The tool sweeps ngspice tables of both kit transistors and the switches at every corner and temperature, and sizes the whole OTA from them, and around it the integrator's capacitors and switches, with every constraint taken at its worst point. The sizes are held in one frozen `Sizes` instance, from which independent writers produce the SPICE subcircuits (jinja2 templates of kit devices) and the GDS (drawn with klayout.db from the project's own MOSFET, dummy, tap-ring and MiM-unit primitives). The LEF is written from the GDS. One rule gives every finger row's drain and source areas and perimeters as the layout draws them, and the netlists and the table sweeps carry them, so the schematic, the tables and the sizer hold the junction capacitance that extraction finds. This release writes the netlists of every OTA cell and draws all of them: the two matched cells `input_pair` and `sink_mirror`, the `source_mirror`, the whole `ota` and the `cmfb` cell. It also writes the netlists of the integrator's `capacitor_array`, `switches`, `clock_generator` and `icmfb`, and of the whole `first_integrator`, which are drawn with the integrator's layout in a later release.

## Commands

| Command | What it does |
|---|---|
| `make` | builds the tables, sizes the OTA, the capacitors, the switches, the clock generator and the ICMFB, and writes every netlist, GDS and LEF into `build/` |
| `make tables` | builds only the tables in `build/tables` and their plots in `build/plots` |
| `make size` | sizes the OTA, the capacitors, the switches, the clock generator and the ICMFB from the built tables, writes `build/sizing/report.md` and `build/predictions.csv`, and prints the report |
| `make bench-size` | runs the sizing step five times on one core from the built tables and prints each time and the median |
| `make test` | runs the tests (pytest) on every core that the process may use, one worker a core, and prints the ten slowest |
| `make datasheet-plots` | runs the ac and noise benches with `signoff sim` at their worst point and plots the Bode plot and the noise spectrum into `doc/` |
| `make symmetry` | after `signoff run`, writes `build/sizing/symmetry.md` with the parasitic capacitance of inp and inn, of the folding nodes and of outp and outn in the extracted `ota`, and each wiring allowance of the specification against the nets that it stands for in the extracted `ota` and `cmfb`, and fails when a pair differs by more than 2 % or an allowance lies more than 10 % under its extracted figure |
| `make layout-png` | renders the built `ota` into `doc/ota_layout.png` with the kit's layer colours |
| `make views` | copies the built LEF and netlists into `views/`, which sign-off compares with each new build |
| `make signoff` | builds, then runs the sign-off |
| `bash .ci/run` | the CI: installs, builds, tests, signs off, prints `signoff/pending` and runs `make symmetry` |

The command line behind `make` is `python3 -m lervik_sizer STEP [--spec FILE] [--limits FILE] [--build FOLDER] [--jobs N]`. `make STEP` runs one step on the default files.

| Step | What it does |
|---|---|
| `spec` | reads and checks the specification and the limits |
| `tables` | sweeps the gm/ID and switch tables and plots them |
| `size` | sizes the OTA, the capacitors, the switches, the clock generator and the ICMFB, and writes the report and predictions |
| `netlist` | writes the SPICE subcircuits of every sized cell, and `clock_loads.spice` with the chop and drive line loads of the clock benches |
| `layout` | writes the GDS of each drawn cell |
| `lef` | writes the LEF of each drawn cell from its GDS |
| `build` | all of the above in that order |
| `symmetry` | reads an extracted `ota` (`--netlist FILE`, by default that of the last `signoff run`) and `cmfb` (`--cmfb FILE`, by default beside the `ota`), and writes the symmetry report |

`--limits` names the file of row limits, `--build` the output folder, and `--jobs` the number of ngspice runs at once, by default the number of cores that the process may use. A specification or limits file that can't be read, or that has an unknown or missing key, a value in the wrong unit or one outside its physical range, stops the tool with a message that names the key and exit status 2, before anything is written. A refused sizing prints every missed constraint with its figure, limit, worst point and margin, removes any earlier report and predictions, writes nothing and exits with status 1.

## Tools

The project needs Python 3.11 with numpy, scipy, sympy, pandas, jinja2, klayout, matplotlib, pytest and pytest-xdist, all installed from PyPI by `.ci/run`. It also needs ngspice, KLayout, Magic and netgen with the sky130A kit under `$PDK_ROOT`, and the sign-off command `signoff`.

`signoff run signoff/first_integrator.toml` is the project's sign-off. It runs the kit's DRC decks, LVS, extraction and the LEF checks on every cell, compares the committed views and holds the benches in `benches/` against the locked specification in `signoff/first_integrator.limits.toml`. Only `SIGNOFF PASS` on its last line is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason, and that list is printed by the CI.

Every bench is a plain ngspice deck that includes `benches/harness.inc`, which holds the bench levels `vcmi`, `ibias` and `bench_shift`, the clock period and edge, the operating-point tolerance (reltol of 1e-4) and the KLU solver with `rshunt=1e12`. The noise and offset decks set the default solver back in their own line. The post scripts share `benches/harness.py`, which reads wrdata files, finds crossings and takes a run's settings from the parameters that its deck lists with `listing param`, and the process, temperature and corner from signoff's environment.

| Bench | Cells | Rows |
|---|---|---|
| ac, loop, swing, predict, noise, offset, psrr | `ota` and `cmfb`, extracted with wire resistance and capacitance | the OTA's rows, with the post scripts `benches/predict.py` and `benches/noise_contributors.py` |
| clocks | `clock_generator` under `switches`, `cmfb`, `icmfb` and the chop load of `build/netlist/clock_loads.spice` | clock_nonoverlap and clock_early, with the post script `benches/clocks.py` |
| latch | `clock_generator` under the drive load of `build/netlist/clock_loads.spice` | clock_setup and clock_hold |
| step | the whole `first_integrator` from power-up under a comparator of the bench | settling, supply_current, icmfb_residual and icmfb_settling, and cm_error, with the post script `benches/step.py` |

The chop load holds the `ota`'s chopper switches as kit devices at their sized widths and drawn junctions, with the specification's chop wiring allowance on each chop line, so the clock benches never solve the `ota`. `.ci/run` prints each step's wall time and each bench's core-seconds after the sign-off. `signoff sim signoff/first_integrator.toml BENCH` runs one bench while designing, and with `--schematic` on the netlists. Three planted faults live in `tests/faults/`. `cascode_length` and `input_width` are patches that signoff applies to a copy of the project and must see caught by the dc_gain and ugf rows. `cmfb_short` is a script that draws metal 4 and a via3 across the outp side's Cc in the copy's built `cmfb` GDS, which LVS must catch.

## Cells

| Cell | Ports | Content |
|---|---|---|
| `input_pair` | `inp inn drain_p drain_n tail` | PMOS pair, common-centroid in two rows (ABBA over BAAB), one dummy at each row end, in its own n-well tied to `tail` by an n-tap ring |
| `sink_mirror` | `drain_p drain_n vbn cmfb vss` | the two NMOS folding sinks, each a fixed part on `vbn` and a part on `cmfb`, the fixed parts interdigitated in one row (ABBAABBA) and the parts on `cmfb` in another (CDDCCDDC), each row at its own finger width and length with one dummy at each end, in a p-tap ring on `vss` |
| `source_mirror` | `top_p top_n tail vbp vbt vdd` | the two PMOS top sources interdigitated in two rows (ABABAB over BABABA) and the tail in a row of its own, one dummy at each row end, in an n-tap ring on `vdd` |
| `ota` | `inp inn outp outn cmfb vbn ibias chop chop_b vdd vss` | the chopped folded-cascode OTA with its bias from `ibias`: its blocks stacked about one axis, each in a tap ring of its type, joined on met4 to met3 trunks beside the stack, the two halves mirrored |
| `cmfb` | `outp outn cmfb vcm vbn phi1 phi1_b phi2 phi2_b vdd vss` | the switched-capacitor CMFB, Cr and Cc as MiM units over the 16 switches, the NMOS in a p-tap ring on `vss` and the PMOS in an n-tap ring on `vdd`, the outn half mirroring the outp half |
| `capacitor_array` | `inp inn outp outn sense_p sense_n cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive` | Cref, both balance capacitors, both Cdac, both Cicm and both Cf as repeated MiM units of one size (netlist only) |
| `switches` | `inp inn outp outn sense_p sense_n cx_drive cref_drive bal_up_drive bal_down_drive dac_p_drive dac_n_drive icm_p_drive icm_n_drive vcmi vicm vcm cmfb vbn vrefp vrefn phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset reset_b vdd vss` | the sense-plate, drive-plate, Cdac, Cicm and reset switches of the input network (netlist only) |
| `clock_generator` | `clk rst fb_en fb_bit phi1 phi1_b phi2 phi2_b phi1e phi2e dac_p_up_b dac_p_down dac_n_up_b dac_n_down reset reset_b chop chop_b vdd vss` | the non-overlapping phases with their early lines and complements, the latch of `fb_bit` and `fb_en` with the Cdac drive lines, the divider of `chop` and the `reset` buffers, of static CMOS gates (netlist only) |
| `icmfb` | `inp inn vcmi vcm vicm ibias phi1 phi1_b phi2 phi2_b reset reset_b vdd vss` | the input common-mode feedback: a PMOS sense pair that compares the mean of `inp` and `inn` with `vcmi`, switched into an integrator whose amplifier drives `vicm`, with its bias from the OTA's reference (netlist only) |
| `first_integrator` | `vdd vss ibias vcm vcmi vrefp vrefn clk rst fb_en fb_bit cx_drive cx_sense outp outn` | the whole integrator: `ota`, `cmfb`, `icmfb`, `switches`, `capacitor_array` and `clock_generator` (netlist only) |

The ports of the matched cells and `source_mirror` are met3 columns that run across the cell from bottom to top edge, and those of `ota` are its met3 trunks. Their labels sit at the top edge. The ports of `cmfb` are labelled at its bottom edge on met3 and at its left edge, the phases on met2 and the supplies on met1.

## Viewing a layout

After `make`, open a cell with the kit's layer colours:

    klayout -l $PDK_ROOT/sky130A/libs.tech/klayout/tech/sky130A.lyp build/gds/input_pair.gds

## Documents

The design document in `doc/` describes the OTA as sized, its benches and their results, the integrator's capacitors, switches, clock generator and ICMFB, the step bench and its results, the tables and their accuracy, and the rules that bind the parts not built yet. The design review beside it holds the project's table of the findings against the plan, with the test or run that covers each one. `python3 -m lervik_sizer.tables.report` prints the headroom, worst-corner and switch figures of the built tables.
