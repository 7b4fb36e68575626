# eurus-if build and test

SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CONFIG := signoff/eurus_if.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/netlist/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists rtl

all: netlists rtl

netlists: $(NETLISTS)

# xschem needs a ~/.xschem folder and a private undo store when runs start together
build/netlist/%.spice: cells/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@test -s $@ || { echo "error: xschem wrote no netlist for $*"; exit 1; }

rtl: build/rtl/clock_gen.vvp

build/rtl/clock_gen.vvp: rtl/clock_gen.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $<
