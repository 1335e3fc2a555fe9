# Minrect build

PYTHON ?= python3
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell $(PYTHON) -c "from minrect.cells import CATALOGUE; print(' '.join(CATALOGUE))")
MAGS := $(CELLS:%=build/mag/%.mag)
SOURCES := $(wildcard minrect/*.py minrect/primitives/*.py)

.PHONY: all layouts netlists signoff test clean
.SECONDARY:

all: layouts

layouts: $(MAGS)

netlists: build/.generated

# Write every script and netlist at once, so that a refused size writes nothing
build/.generated: $(SOURCES)
	$(PYTHON) -m minrect.build --tcl build/tcl --netlist build/netlist
	touch $@

build/tcl/%.tcl build/netlist/%.spice: build/.generated
	@test -f $@

# Run each script in a fresh Magic, starting from no layout
build/mag/%.mag: build/tcl/%.tcl
	@mkdir -p build/mag
	rm -f $@
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl > $*.log 2>&1 </dev/null
	@test -f $@ || { echo "magic wrote no $@, see build/mag/$*.log"; exit 1; }

signoff: layouts
	signoff run signoff/primitives.toml

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build
