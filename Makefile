# Minrect build

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
CELLS := $(shell $(PYTHON) -c "from minrect.cells import CATALOGUE; print(' '.join(CATALOGUE))")
MAGS := $(CELLS:%=build/mag/%.mag)
SOURCES := $(wildcard minrect/*.py minrect/primitives/*.py)

.PHONY: all layouts netlists checks signoff test clean gds check-vias check-rings check-rules mim-density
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

# Own checks: where signoff cannot judge a cell, and the rules its deck leaves out
checks: check-vias check-rings check-rules

# Sign off every configuration, failing on SIGNOFF FAIL or ERROR
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layouts checks
	@status=0; for config in $(CONFIGS); do \
	  echo "make: signoff run $$config"; \
	  signoff run $$config || status=1; \
	done; exit $$status

test:
	$(PYTHON) -m pytest -v tests

clean:
	rm -rf build

# GDS of every built layout

GDSES := $(CELLS:%=build/gds/%.gds)

gds: $(GDSES)

# Write each GDS in a fresh Magic from the saved layout
build/gds/%.gds: build/mag/%.mag
	@mkdir -p build/gds
	rm -f $@
	printf 'addpath ../mag\nload %s\ngds write %s.gds\nquit -noprompt\n' $* $* > build/gds/$*.tcl
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.log 2>&1 </dev/null
	@test -f $@ || { echo "magic wrote no $@, see build/gds/$*.log"; exit 1; }

# Own connectivity check of the via stacks, which have no device for LVS
VIA_STACKS := via_small:m1:m2 via_medium:m1:m4 via_large:m1:m6

check-vias: $(foreach stack,$(VIA_STACKS),build/gds/$(word 1,$(subst :, ,$(stack))).gds)
	@status=0; for stack in $(VIA_STACKS); do \
	  set -- $$(echo $$stack | tr ':' ' '); \
	  $(PYTHON) -m minrect.checks.vias build/gds/$$1.gds $$1 $$2 $$3 || status=1; \
	done; exit $$status

# Own check of the guard rings and isolated wells on every built cell
PAIRS := $(filter pair_%,$(CELLS))
WELLS := $(filter nmos_iso_%,$(CELLS))
RINGS := $(filter ring_%,$(CELLS))
OTHERS := $(filter-out $(PAIRS) $(WELLS) $(RINGS),$(CELLS))

check-rings: $(GDSES)
	$(PYTHON_EXE) -m minrect.checks.rings --gds-dir build/gds $(OTHERS) \
	  --pairs $(PAIRS) --wells $(WELLS) --rings $(RINGS)

# Own checks of the latch-up tie distance (LU.b) and the wide-metal spacing on every built cell
check-rules: $(GDSES)
	@status=0; \
	$(PYTHON_EXE) -m minrect.checks.latchup --gds-dir build/gds $(CELLS) || status=1; \
	$(PYTHON_EXE) -m minrect.checks.widemetal --gds-dir build/gds $(CELLS) || status=1; \
	exit $$status

# Area per pF of each MIM array, from the netlist and area of the last sign-off run
MIMS := $(filter mim_%,$(CELLS))

mim-density:
	@status=0; for cell in $(MIMS); do \
	  $(PYTHON) -m minrect.capacitance --cell $$cell \
	    --netlist build/signoff/primitives/netlists/$$cell.spice \
	    --report build/signoff/primitives/report.json || status=1; \
	done; exit $$status
