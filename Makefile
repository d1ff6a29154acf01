# iref build and checks

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
PDK ?= sky130A
export PDK
PYTHON_EXE ?= python3

CELLS := lntc4 lntc5 subtracter trim_mirror ramp comparator
XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SAR_SOURCES := rtl/iref_sar.sv rtl/iref_sar_cosim.sv
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
CROSSINGS := ss_cold_hv,ff_hot_lv,ss_cold_cap_low,ff_hot_cap_high,sf,fs
CROSSING_BENCHES := startup loop headroom ramp supply tempco powerup
LOCKED_CORNERS := tt,ss_cold,ff_hot

.PHONY: all netlists lvs layout layout-png merged sar flow powerup powerup-mismatch model crossings sweeps datasheet datasheet-table check sar-test logic unit-test generated-test clean

all: netlists lvs layout merged sar

netlists: $(NETLISTS)

lvs: build/lvs/iref_core.spice

# Assemble the schematic of the drawn core from its three leaves
build/lvs/iref_core.spice: build/xschem/lntc4.spice build/xschem/lntc5.spice build/xschem/subtracter.spice spice/iref_core.spice
	@mkdir -p $(@D)
	cat $^ > $@

BLOCKS := $(filter-out rows,$(basename $(notdir $(wildcard layout/*.tcl))))

layout: $(BLOCKS:%=build/layout/%.mag)

# Draw one block in Magic
# Each block is drawn in a folder of its own, emptied first because Magic
# would load a stale cell from it, and its cells are then copied out.
build/layout/%.mag: layout/%.tcl layout/rows.tcl
	@rm -rf build/layout_work/$* && mkdir -p build/layout_work/$* build/layout
	cd build/layout_work/$* && magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc \
		$(abspath $<) < /dev/null > $*.log 2>&1 || { tail -20 $*.log; exit 1; }
	@test -s build/layout_work/$*/$*.mag || { echo "no $*.mag written"; exit 1; }
	@grep -E '^(row |centroid |distance |$*:)' build/layout_work/$*/$*.log
	cp build/layout_work/$*/*.mag build/layout/

layout-png: $(BLOCKS:%=doc/%.png)

# Extract the trim mirror and merge its parallel fingers for the system benches
merged: build/merged/trim_mirror.spice

build/merged/%.spice: build/layout/%.mag layout/merge_parallel.py netlists
	signoff extract signoff/$*.toml $*
	$(PYTHON_EXE) layout/merge_parallel.py build/extracted/$*.spice $@

# Plot a block from the GDS that signoff writes out of the .mag
doc/%.png: layout/render.py build/layout/%.mag netlists lvs
	signoff extract signoff/$*.toml $*
	$(PYTHON_EXE) layout/render.py build/extracted/$*.gds $@

# Netlist one leaf cell
# xschem needs ~/.xschem, and runs that start together need the memory undo buffer.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@echo "netlisting $<"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' \
		-o $(abspath $(@D)) -N $*.raw.spice $< > $(@D)/$*.log 2>&1
	@sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' $(@D)/$*.raw.spice > $@
	@grep -q '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; exit 1; }
	@! grep -qE '(^| )net[0-9]+( |$$)' $@ || { echo "unnamed net in $@ (a pin left unlabelled)"; exit 1; }

sar: build/sar/iref_sar_cosim.vvp

# Compile the SAR for d_cosim
build/sar/iref_sar_cosim.vvp: $(SAR_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $(SAR_SOURCES)

# Harden the SAR through ORFS and time it at slow and fast
flow:
	bash flow/run.sh

build/sar/tb_iref_sar.vvp: rtl/iref_sar.sv tests/tb_iref_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $^

# Run the directed test of the SAR
sar-test: build/sar/tb_iref_sar.vvp
	vvp -n $<

# Run the logic testbench and the reset test of the SAR
logic:
	bash tests/logic.sh

# Check that each generated schematic matches its generator
generated-test:
	@echo "checking xschem/trim_mirror.sch against xschem/trim_mirror.py"
	@python3 xschem/trim_mirror.py | diff -q - xschem/trim_mirror.sch
	@echo "checking the core schematics against xschem/core_cells.py"
	@rm -rf build/generated && python3 xschem/core_cells.py build/generated > /dev/null
	@for cell in lntc4 lntc5 subtracter; do diff -q build/generated/$$cell.sch xschem/$$cell.sch || exit 1; done

# Run the tests of the measurement scripts
unit-test:
	python3 -m unittest discover -s tests -v

# Run the power-up calibration at typical
powerup: all
	signoff sim signoff/iref.toml powerup --corner tt --samples 0

# Run the power-up calibration in the 30 mismatch samples at typical
powerup-mismatch: all
	signoff sim signoff/iref.toml powerup --corner tt --out build/powerup_mismatch

# Check the real-number model against the transistors at typical
model: netlists lvs layout
	signoff sim signoff/iref.toml model --corner tt --out build/model

# Run each block's shortest bench at the corner crossings
# The comparator's own bench is run once benches/comparator.sp exists. Mismatch
# rows are left out (--samples 0), since they belong to the typical corner.
# The output is recorded in records/crossings.txt, missed rows too.
crossings: netlists lvs layout sar
	@mkdir -p build records
	@set -o pipefail; status=0; \
	revision="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	{ \
		echo "commit $$revision"; \
		benches="$(CROSSING_BENCHES)"; \
		if [ -f benches/comparator.sp ]; then benches="$$benches comparator"; \
		else echo "skipping the comparator bench: benches/comparator.sp does not exist"; fi; \
		echo "signoff sim records/iref_crossings.toml $$benches --corner $(CROSSINGS) --samples 0 -j 2"; \
		time signoff sim records/iref_crossings.toml $$benches --corner $(CROSSINGS) --samples 0 -j 2 --out build/crossings; \
	} 2>&1 | tee build/crossings.log || status=$$?; \
	{ echo "# written by make crossings from the output of signoff sim"; cat build/crossings.log; } > records/crossings.txt; \
	exit $$status

# Sweep each source alone against temperature at the locked corners
# The currents are read from the subtracter's own devices, whose names hold
# only in the schematic. The fits and sweeps are recorded in records/.
sweeps: netlists lvs sar
	@mkdir -p build records
	@set -eo pipefail; \
	revision="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ' with local changes')"; \
	{ \
		echo "commit $$revision"; \
		echo "signoff sim records/iref_sweeps.toml sweeps --corner $(LOCKED_CORNERS) --schematic -j 2"; \
		time signoff sim records/iref_sweeps.toml sweeps --corner $(LOCKED_CORNERS) --schematic -j 2 --out build/sweeps; \
		python3 benches/sweeps.py build/sweeps/spec/sweeps build/sweeps/record $(LOCKED_CORNERS); \
	} 2>&1 | tee build/sweeps.log; \
	for name in fits sweeps; do \
		{ echo "# written by make sweeps (benches/sweeps.py) from the schematic, commit $$revision"; \
		  cat build/sweeps/record/$$name.csv; } > records/source_$$name.csv; \
	done

# Draw the datasheet curves from fresh runs of the benches
# matplotlib is installed from the registry into a virtual environment in build/.
datasheet: all
	@test -x build/plotenv/bin/python || { python3 -m venv build/plotenv && build/plotenv/bin/pip install --quiet matplotlib; }
	build/plotenv/bin/python doc/datasheet_plots.py

# Write the datasheet's electrical table from the last signoff run
# RUN names that run in the table, for example RUN="run CI-1234abc".
datasheet-table:
	@test -n "$(RUN)" || { echo "give RUN, the name of the run that made build/signoff/iref"; exit 1; }
	python3 doc/datasheet_table.py build/signoff/iref/spec/values.csv "$(RUN)" doc/datasheet_table.rst

# Run every check
check: all sar-test unit-test generated-test
	@status=0; \
	for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	exit $$status

clean:
	rm -rf build
