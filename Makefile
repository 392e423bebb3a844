PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC ?= $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
CORNER ?= tt
BENCH ?= density
CONFIG ?= signoff/psdm.toml

# The benches' post-processing runs as python3, so the project's environment goes first on PATH.
VENV = build/venv
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

CELLS = psdm_loopfilter psdm_comparator psdm_clkgen
NETLISTS = $(CELLS:%=build/xschem/%.spice)
LAYOUTS = $(CELLS:%=build/layout/%.gds) build/layout/psdm_core.gds
VIEWS = build/layout/psdm_core.lef build/layout/psdm_core_blackbox.v

.PHONY: all venv netlists layout sim test schematic crossings crossings-extracted mismatch rails quarter-rate coupling-probe leakage-check resume startup sine sine-model power-split picture plots clean
all: sim

# PYTHON ENVIRONMENT
venv: $(VENV)/ready
$(VENV)/ready: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# NETLISTS
# xschem runs without a window; an empty undo store keeps parallel runs apart.
netlists: $(NETLISTS) build/spice/psdm_core.spice

build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# The whole modulator's schematic for its LVS: the core with the three leaves as subcircuits.
build/spice/psdm_core.spice: spice/psdm_core.spice $(NETLISTS)
	@mkdir -p build/spice
	{ cat spice/psdm_core.spice; for cell in $(CELLS); do \
	    sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/xschem/$$cell.spice; \
	  done; } > $@
	@test "$$(grep -c '^\.subckt' $@)" -eq 4 || { echo "build/spice/psdm_core.spice lacks a subcircuit"; exit 1; }

# LAYOUT
# Magic loads a cell from the .mag file left in its folder by the last run and draws over it, which
# turns the comparator's flipped devices back, so the old files are removed first. Magic also exits
# with 0 after an error in the script, and only a missing GDS shows it.
layout: $(LAYOUTS) $(VIEWS)
$(LAYOUTS) &: layout/psdm.tcl $(CELLS:%=layout/%.tcl) layout/psdm_core.tcl
	@mkdir -p build/layout
	rm -f build/layout/*.mag $(LAYOUTS)
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/psdm.tcl </dev/null
	@for file in $(LAYOUTS); do test -s $$file || { echo "Magic wrote no $$file"; exit 1; }; done

# VIEWS FOR INTEGRATION
# The core's LEF abstract from the cells that the layout left in build/layout, and a blackbox
# module with the LEF's pins in the schematic's order, which Icarus and Yosys must both read.
build/layout/psdm_core.lef: $(LAYOUTS) layout/psdm_core_lef.tcl
	rm -f $@
	cd build/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/psdm_core_lef.tcl </dev/null
	@test -s $@ || { echo "Magic wrote no $@"; exit 1; }

build/layout/psdm_core_blackbox.v: build/layout/psdm_core.lef spice/psdm_core.spice layout/blackbox.py
	rm -f $@
	python3 layout/blackbox.py build/layout/psdm_core.lef spice/psdm_core.spice $@.new
	iverilog -g2012 -s psdm_core -o /dev/null $@.new
	yosys -q -p 'read_verilog $@.new; hierarchy -check -top psdm_core; select -assert-count 7 =psdm_core/x:*; select -assert-count 2 =psdm_core/i:* =psdm_core/o:* %i'
	mv $@.new $@

# The picture needs KLayout's Python module, which the machine's PYTHON_EXE carries.
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/layout/psdm_core.gds doc/psdm_core.png

# DATASHEET PLOTS AND ERROR BUDGET
# They are drawn from the model and density runs of a whole sign-off run of psdm.toml, which
# RUNS names, and need matplotlib besides the project's environment.
RUNS ?= build/signoff/psdm/spec
RUN_NAME ?= the last sign-off run in build
plots: venv
	$(VENV)/bin/python -m pip install --quiet --disable-pip-version-check -r doc/requirements.txt
	$(VENV)/bin/python doc/plots.py $(RUNS) doc "$(RUN_NAME)"
	$(VENV)/bin/python doc/budget.py $(RUNS) doc/error_budget.md "$(RUN_NAME)"

# DESIGN RUNS
sim: venv netlists layout
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER) $(if $(filter density agreement,$(BENCH)),--at input_fraction=0.3$(comma)0.7)

comma = ,

# TESTS AS IN CI
# The four configurations run side by side, each in its own folder under build/signoff, with the
# tests beside them. psdm.toml holds three quarters of the work and sets CI's time, so it takes
# every core at normal priority. The others take 5, 2 and 1 tenths of the cores at nice 3, about
# half the weight, which leaves psdm.toml most of the machine and still ends each of their runs
# well within signoff's time-out for a run.
CONFIG_SHARES = psdm:10:0 psdm_comparator:5:3 psdm_core:2:3 psdm_clkgen:1:3

test: venv netlists layout
	@cores=$$(nproc); \
	( nice -n 3 $(VENV)/bin/python -m pytest -q tests > build/pytest.log 2>&1; echo $$? > build/pytest.status ) & \
	for entry in $(CONFIG_SHARES); do \
	  name=$${entry%%:*}; rest=$${entry#*:}; share=$${rest%%:*}; niceness=$${rest#*:}; \
	  jobs=$$(( (cores * share + 5) / 10 )); [ $$jobs -ge 1 ] || jobs=1; \
	  ( nice -n $$niceness signoff run -j $$jobs signoff/$$name.toml > build/signoff-$$name.log 2>&1; \
	    echo $$? > build/signoff-$$name.status ) & \
	done; wait; status=0; \
	echo "=== pytest tests"; cat build/pytest.log; test "$$(cat build/pytest.status)" = 0 || status=1; \
	for entry in $(CONFIG_SHARES); do \
	  name=$${entry%%:*}; echo "=== signoff run signoff/$$name.toml"; cat build/signoff-$$name.log; \
	  test "$$(cat build/signoff-$$name.status)" = 0 || status=1; \
	done; exit $$status

# RECORDS OUTSIDE CI
# The rows of psdm.toml on the schematics, for the README's schematic column.
schematic: venv netlists
	signoff sim -j 4 --out build/signoff/schematic signoff/psdm.toml density comparator clockgen settling --schematic

crossings: venv netlists
	signoff run records/crossings.toml

crossings-extracted: venv netlists layout
	signoff run records/crossings_extracted.toml

mismatch: venv netlists layout
	signoff run records/mismatch.toml

# The density near the rails at every corner, 24 runs of the density deck.
rails: venv netlists layout
	signoff run -j $$(nproc) records/rails.toml

# The density at 0.3 and 0.7 of VDD at every corner and the power at tt, from a 256 kHz clock,
# eight runs of the density deck.
quarter-rate: venv netlists layout
	signoff run -j $$(nproc) records/quarter_rate.toml

coupling-probe: venv netlists
	@mkdir -p build/probe
	sed -e 's/^\*\*\.ends/CPROBE P1 plate_r2 1f\n**.ends/' build/xschem/psdm_loopfilter.spice > build/probe/psdm_loopfilter.spice
	signoff sim records/coupling_probe.toml density --corner tt --at input_fraction=0.3,0.7

# The switches' leakage into V1 in clocked runs of the extracted leaves, against the model's DC table.
leakage-check: venv netlists layout
	signoff run records/leakage.toml

# The supply power of each leaf, the FB driver and the phase-line drivers in the loop at tt, 1.8 V,
# at both density inputs.
power-split: venv netlists layout
	signoff run -j 2 records/power_split.toml

# The first sinc3 codes after CLK stops for 1 ms at 0.9 of VDD, at ff_hot_low.
resume: venv netlists layout
	signoff run -j 1 records/resume.toml

# The periods from empty capacitors to a settled ones density, two corners and two inputs.
startup: venv netlists layout
	signoff run -j 2 records/startup.toml

# The extracted leaves, noiseless, on the sndr row's sine: tt and ff_hot_low at 1.5 V and tt at
# 1.8 V, three runs of about two CPU-hours side by side.
sine: venv netlists layout
	signoff run -j 3 records/sine.toml

# The model, noiseless, on the same record at the same corners and supplies, and the table of both,
# which names the runs by SINE_NAME.
SINE_NAME ?= the last runs of make sine and make sine-model in build
sine-model: venv netlists layout
	signoff run -j 3 records/sine_model.toml
	python3 model/sine_compare.py build/signoff/sine/spec build/signoff/sine_model/spec doc/sine_record.md "$(SINE_NAME)"

clean:
	rm -rf build spec
