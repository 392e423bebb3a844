PDK_ROOT ?= /opt/pdk
XSCHEMRC ?= $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG = signoff/psdm.toml
CORNER ?= tt
BENCH ?= density
PYTHON ?= python3

CELLS = psdm_loopfilter psdm_comparator psdm_clkgen
NETLISTS = $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists sim test signoff clean
all: sim

netlists: $(NETLISTS)

# NETLISTS
# xschem runs without a window; an empty undo store keeps parallel runs apart.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p build/xschem "$(HOME)/.xschem"
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -n -s -q -x -o build/xschem -N $*.spice $<
	@test -s $@ || { echo "xschem wrote no netlist for $*"; exit 1; }

# DESIGN RUNS
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AS IN CI
test: netlists
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build spec
