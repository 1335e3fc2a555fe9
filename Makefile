# Minrect build

PYTHON ?= python3
PYTHON_EXE ?= $(PYTHON)
MAGICRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEMRC ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
SCHEMATIC_DIR ?= xschem
XSCHEM_DIR ?= build/xschem
CELLS := $(shell $(PYTHON) -c "from minrect.cells import CATALOGUE; print(' '.join(CATALOGUE))")
MAGS := $(CELLS:%=build/mag/%.mag)
SOURCES := $(wildcard minrect/*.py minrect/primitives/*.py)
SCHEMATICS := $(wildcard $(SCHEMATIC_DIR)/*.sch)
XSCHEM_NETLISTS := $(SCHEMATICS:$(SCHEMATIC_DIR)/%.sch=$(XSCHEM_DIR)/%.spice)

.PHONY: all layouts netlists extracted checks signoff test clean gds check-vias check-rings check-rules mim-density states check-states sweep longrun
.SECONDARY:

all: layouts

layouts: $(MAGS) $(XSCHEM_NETLISTS)

netlists: build/.generated $(XSCHEM_NETLISTS)

# Write every script and netlist at once, so that a refused size writes nothing
build/.generated: $(SOURCES)
	$(PYTHON) -m minrect.build --tcl build/tcl --netlist build/netlist
	touch $@

build/tcl/%.tcl build/netlist/%.spice: build/.generated
	@test -f $@

# Netlist each schematic as a top-level subcircuit with the kit's symbols. The kit's
# xschemrc takes its kit from PDK, which may name another kit here, so PDK is set.
# xschem exits 0 even when a symbol is missing, so the netlist itself is checked.
# Run xschem in the schematic folder, because it looks for a symbol that is on none
# of its library paths (a block's own sub-cells) in its working folder. A block's
# netlist holds its sub-cells, so every netlist is rewritten when any schematic or
# symbol of the folder changes.
$(XSCHEM_DIR)/%.spice: $(SCHEMATIC_DIR)/%.sch $(wildcard $(SCHEMATIC_DIR)/*.sch $(SCHEMATIC_DIR)/*.sym)
	@mkdir -p $(XSCHEM_DIR)
	rm -f $@
	cd $(SCHEMATIC_DIR) && PDK=ihp-sg13g2 xschem -n -s -q --no_x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1' \
	  -o $(abspath $(XSCHEM_DIR)) -N $*.spice $*.sch > $(abspath $(XSCHEM_DIR))/$*.log 2>&1 </dev/null
	@grep -q '^\.subckt $* ' $@ 2>/dev/null || \
	  { echo "xschem wrote no .subckt $* in $@, see $(XSCHEM_DIR)/$*.log"; rm -f $@; exit 1; }
	@! grep 'IS MISSING' $@ || { echo "xschem found no symbol for the lines above"; rm -f $@; exit 1; }

# Run each script in a fresh Magic, starting from no layout
build/mag/%.mag: build/tcl/%.tcl
	@mkdir -p build/mag
	rm -f $@
	cd build/mag && magic -dnull -noconsole -rcfile $(MAGICRC) ../tcl/$*.tcl > $*.log 2>&1 </dev/null
	@test -f $@ || { echo "magic wrote no $@, see build/mag/$*.log"; exit 1; }

# Netlists that the benches simulate: Magic's flat extraction with its wiring
# capacitance, and the fingers of each transistor merged into one device
MERGED := bridge_stage

extracted: $(MERGED:%=build/extracted/%.merged.spice)

build/extracted/%.spice: build/mag/%.mag
	@mkdir -p build/extracted
	rm -f $@
	printf 'addpath ../mag\nload %s\nextract all\next2spice hierarchy off\next2spice format ngspice\next2spice cthresh 0\next2spice subcircuit top on\next2spice -o %s.spice\nquit -noprompt\n' $* $* > build/extracted/$*.tcl
	cd build/extracted && magic -dnull -noconsole -rcfile $(MAGICRC) $*.tcl > $*.log 2>&1 </dev/null
	@grep -q '^\.subckt $* ' $@ 2>/dev/null || { echo "magic extracted no .subckt $* into $@, see build/extracted/$*.log"; exit 1; }

build/extracted/%.merged.spice: build/extracted/%.spice
	$(PYTHON) -m minrect.merge $< -o $@

# Own checks: where signoff cannot judge a cell, and the rules its deck leaves out
checks: check-vias check-rings check-rules check-states

# State files of the warm benches: each must fit the netlist just built
STATES := $(wildcard benches/states/*.toml)

check-states: $(XSCHEM_DIR)/driven_gate_rectifier.spice $(XSCHEM_DIR)/four_transistor_rectifier.spice
	$(PYTHON) -m minrect.states --netlist $< $(STATES)

# Record the state of every corner, outside CI: a zero-state start, then a warm
# operating run from its end. STATES_CORES spreads the corners over those cores.
STATES_CORES ?=

states: $(XSCHEM_DIR)/driven_gate_rectifier.spice $(XSCHEM_DIR)/four_transistor_rectifier.spice
	$(PYTHON) -m minrect.record --netlist $< --out build/states --cores "$(STATES_CORES)"

# Sweep both designs over the full VRF list, outside CI, and write doc/sweep.txt
SWEEP_CORES ?=

sweep: $(XSCHEM_DIR)/driven_gate_rectifier.spice $(XSCHEM_DIR)/four_transistor_rectifier.spice
	$(PYTHON) -m minrect.sweep --full --cores "$(SWEEP_CORES)"

# Long zero-state starts of benches/longrun.toml, outside CI, and doc/longrun.txt
# from them; the report is written when a case fails too, and the target then fails
LONGRUN_CORES ?=

longrun: $(XSCHEM_DIR)/driven_gate_rectifier.spice
	@status=0; \
	$(PYTHON) -m minrect.longrun --netlist $< --out build/longrun --cores "$(LONGRUN_CORES)" || status=1; \
	$(PYTHON) -m minrect.longrun --report --out build/longrun || status=1; \
	exit $$status

# Sign off every configuration, failing on SIGNOFF FAIL or ERROR
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

signoff: layouts extracted checks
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
PAIRS := $(filter pair_% bridge_stage,$(CELLS))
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
