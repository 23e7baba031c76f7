PYTHON ?= python3
BUILD ?= build

all: build

build:
	$(PYTHON) -m lervik_sizer build --build $(BUILD)

tables size netlist layout lef spec:
	$(PYTHON) -m lervik_sizer $@ --build $(BUILD)

# one pytest worker on each core that the process may use, each module on one worker so that its fixtures run once
JOBS ?= $(shell nproc)
test:
	$(PYTHON) -m pytest -q -n $(JOBS) --dist loadscope --durations=10

# The committed views are copies of the built ones, which signoff compares in [[rebuilt]].
views: build
	mkdir -p views/lef views/netlist
	cp $(BUILD)/lef/*.lef views/lef/
	cp $(BUILD)/netlist/*.spice views/netlist/

# the sizing step alone on one core, from built tables, several runs and their median
bench-size:
	taskset -c 0 $(PYTHON) -m lervik_sizer.sizing.bench $(BUILD)/tables

# single-device bias points behind the first-cut sizes
first-cut:
	mkdir -p $(BUILD)/first_cut
	echo ".lib $(PDK_ROOT)/sky130A/libs.tech/combined/sky130.lib.spice tt" > $(BUILD)/first_cut/models.spice
	cd $(BUILD)/first_cut && ngspice -b $(CURDIR)/benches/first_cut.sp > first_cut.out 2>&1
	grep -E '^(pair|sink|plan)_' $(BUILD)/first_cut/first_cut.out

# Bode plot and noise spectrum of the OTA on the schematic at the worst point of the ugf and input_noise rows
WORST_POINT = --corner ss --schematic --at temp=125 --at vdd=1.62
datasheet-plots: build
	signoff sim signoff/first_integrator.toml ac $(WORST_POINT)
	signoff sim signoff/first_integrator.toml noise $(WORST_POINT)
	$(PYTHON) -m lervik_sizer.datasheet build/signoff/first_integrator.sim.ac build/signoff/first_integrator.sim.noise doc

signoff: build
	signoff run signoff/first_integrator.toml

# parasitic capacitance of the OTA's matched nets in the extracted ota of the last sign-off run
symmetry:
	$(PYTHON) -m lervik_sizer symmetry --build $(BUILD)

# picture of the drawn OTA in the kit's layer colours, for the design document
layout-png:
	$(PYTHON) -m lervik_sizer.layout.render $(BUILD)/gds/ota.gds ota doc/ota_layout.png

.PHONY: symmetry layout-png

clean:
	rm -rf $(BUILD)

.PHONY: all build tables size netlist layout lef spec test views bench-size first-cut datasheet-plots signoff clean
