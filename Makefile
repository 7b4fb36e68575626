# eurus-if build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/eurus_if.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

# memory-cell positions of resonator 1, MIM widths cmim_w and ccas_w in um
POSITIONS := memcell_r1_a1 memcell_r1_a2 memcell_r1_b1
widths_memcell_r1_a1 := 34.3 2
widths_memcell_r1_a2 := 39.7 8.5
widths_memcell_r1_b1 := 26.5 2
NETLISTS += $(addprefix build/netlist/,$(addsuffix .spice,$(POSITIONS)))
# resonator 1, drawn whole, with its cells' subcircuits for LVS (below)
NETLISTS += build/netlist/resonator1.spice

# one bench at one corner while designing: make sim BENCH=tb_memcell CORNER=slow_cold
BENCH ?= tb_modulator
CORNER ?= typical
BENCHES = $(shell sed -n 's/^name = "\(tb_[a-z0-9_]*\)"/\1/p' $(CONFIG))
CORNERS := typical slow_cold fast_hot

.DEFAULT_GOAL := sim
.PHONY: all sim test netlists rtl benchdata layout plots clean

all: netlists rtl benchdata layout

sim: all
	@if ! grep -qx '$(BENCH)' <<< "$$(printf '%s\n' $(BENCHES))"; then \
	  echo "error: unknown bench '$(BENCH)'; the benches are: $(BENCHES)"; exit 2; fi
	@if ! grep -qx '$(CORNER)' <<< "$$(printf '%s\n' $(CORNERS))"; then \
	  echo "error: unknown corner '$(CORNER)'; the corners are: $(CORNERS)"; exit 2; fi
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# The models configuration runs beside the drawn cells' two, which share three
# cores one after the other. The split keeps every ngspice run on a core of
# its own, because oversubscribed runs stretch past their time-outs. Three,
# because the drawn runs are long on their extractions (memcell_r1 about
# 9 minutes of one core a tb_memcell run, seven with its fault; resonator1
# about 30 minutes a tb_resonator corner), while the models configuration's
# five 400-clock runs fill five cores for about an hour.
CORES := $(shell nproc)
DRAWN_CORES := 3
MODEL_CORES := $(shell echo $$(( $(CORES) > $(DRAWN_CORES) + 1 ? $(CORES) - $(DRAWN_CORES) : 1 )))
DRAWN_CONFIGS := $(filter-out $(CONFIG),$(CONFIGS))

test: all
	tclsh tests/tone_test.tcl
	tclsh tests/settle_test.tcl
	@mkdir -p build/test
	@(signoff run $(CONFIG) -j $(MODEL_CORES) > build/test/$(notdir $(basename $(CONFIG))).log 2>&1; \
	  echo $$? > build/test/$(notdir $(basename $(CONFIG))).status) & \
	 (for config in $(DRAWN_CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config -j $(DRAWN_CORES) > build/test/$$name.log 2>&1; \
	    echo $$? > build/test/$$name.status; \
	  done) & \
	 wait
	@status=0; for config in $(CONFIG) $(DRAWN_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "== signoff run $$config"; cat build/test/$$name.log; \
	  [ "$$(cat build/test/$$name.status 2>/dev/null)" = 0 ] || status=1; \
	done; \
	echo "== signoff/pending"; grep -v '^#' signoff/pending; \
	exit $$status

netlists: $(NETLISTS)

# a cell's symbol carries its subcircuit parameters
$(NETLISTS): $(wildcard cells/*.sym)

# A position is memcell_r1 renamed, with its widths written in, so that a drawn
# cell with no parameters can take its place and inner net names stay as they are.
$(addprefix build/netlist/,$(addsuffix .spice,$(POSITIONS))): build/netlist/%.spice: build/netlist/memcell_r1.spice Makefile
	set -- $(widths_$*); sed -e 's/^\.subckt memcell_r1 \(.*\) cmim_w=[0-9.]* ccas_w=[0-9.]*$$/.subckt $* \1/' \
	  -e 's/^\.ends.*/.ends $*/' -e "s/=cmim_w/=$$1/g" -e "s/=ccas_w/=$$2/g" $< > $@
	@grep -q '^\.subckt $* ' $@ && ! grep -q 'cmim_w\|ccas_w' $@ || { echo "error: position $* not written"; exit 1; }

# Resonator 1 is drawn, so LVS and its configuration take it whole: its own
# subcircuit with those of its cells, which the flat extraction holds.
R1_CELLS := $(POSITIONS) mirror_r1

build/netlist/resonator1.spice: spice/resonator1.spice $(addprefix build/netlist/,$(addsuffix .spice,$(R1_CELLS)))
	@mkdir -p build/netlist
	cat $(filter %.spice,$^) > $@

# xschem needs a ~/.xschem folder and a private undo store when runs start together
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

# One Magic script draws every position of resonator 1's memory cell from the
# kit's device generators, with the position's MIM widths as arguments; its
# row-and-channel procedures are in scripts/layout/rows.tcl. Each cell script
# also writes build/layout/CELL.pins (bounding box and port tracks) for the
# block that places it.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUTS := $(addprefix build/layout/,$(addsuffix .gds,$(POSITIONS)))

# One Magic run of a layout script ($<) with the arguments $(1), writing
# build/layout/CELL.gds and its log; a script error or a missing GDS stops make.
define magic_layout
	@mkdir -p build/layout
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< $(1) > build/layout/$(basename $(notdir $@)).log 2>&1 < /dev/null
	@! grep -a -q '^Error\|^error' build/layout/$(basename $(notdir $@)).log && test -s $@ || \
	  { grep -a -i 'error' build/layout/$(basename $(notdir $@)).log; echo "error: layout $(basename $(notdir $@)) not written"; exit 1; }
endef

layout: $(LAYOUTS) build/layout/mirror_r1.gds build/layout/resonator1.gds

$(LAYOUTS): build/layout/%.gds: scripts/layout/memcell_r1.tcl scripts/layout/rows.tcl Makefile
	$(call magic_layout,$* $(widths_$*))

# mirror_r1 (resonator 1's copies, steering switches, dump and local bias) has
# one geometry and no arguments
build/layout/mirror_r1.gds: scripts/layout/mirror_r1.tcl scripts/layout/rows.tcl Makefile
	$(call magic_layout,)

# A cell's script writes its pins file beside its GDS (and before it, so the
# file is touched once it is found).
build/layout/%.pins: build/layout/%.gds
	@test -s $@ && touch $@ || { echo "error: the script of $* wrote no $@"; exit 1; }

# Resonator 1 places its cells and wires them from their GDS and pins files.
build/layout/resonator1.gds: scripts/layout/resonator1.tcl scripts/layout/rows.tcl spice/resonator1.spice \
  $(foreach cell,$(R1_CELLS),build/layout/$(cell).gds build/layout/$(cell).pins)
	$(call magic_layout,)

# The datasheet's layout plots of the A2 position, mirror_r1 and resonator 1,
# drawn by KLayout from the GDS (not part of all, so that a build needs no KLayout)
PLOTS := memcell_r1_a2 mirror_r1 resonator1
size_resonator1 := 800x1100
plots: $(addprefix doc/,$(addsuffix _layout.png,$(PLOTS)))

$(addprefix doc/,$(addsuffix _layout.png,$(PLOTS))): doc/%_layout.png: build/layout/%.gds scripts/layout/snapshot.py
	klayout -zz -r scripts/layout/snapshot.py -rd gds=$< -rd png=$@ $(if $(size_$*),-rd size=$(size_$*))

rtl: build/rtl/clock_gen.vvp

build/rtl/clock_gen.vvp: rtl/clock_gen.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<

# aggressor drive; 420 clocks covers the longest bench
benchdata: build/bench/aggressor_pwl.spice

build/bench/aggressor_pwl.spice: scripts/aggressor_pwl.tcl Makefile
	@mkdir -p build/bench
	tclsh $< 420 $@

clean:
	rm -rf build
