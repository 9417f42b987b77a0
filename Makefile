# kotrx build and sign-off
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := kotrx_bias kotrx_lna kotrx_balun kotrx_mixer kotrx_lobuf
NETLISTS := $(LEAVES:%=build/%.spice)
CORNER ?= tt
BENCH ?= chain
CONFIG ?= signoff/kotrx.toml

.PHONY: all netlist synth bench signoff clean

all: netlist synth

# SCHEMATICS
netlist: $(NETLISTS)

# xschem exits without a netlist when HOME has no .xschem, so a private HOME is kept in build/
build/%.spice: xschem/%.sch
	@mkdir -p build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

clean:
	rm -rf build

# SEQUENCER GATES
synth: build/kotrx_seq.v build/kotrx_seq.spice

# abc keeps its scratch files in TMPDIR, which is unset in some shells
build/kotrx_seq.v: rtl/kotrx_seq.sv synth/kotrx_seq.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/kotrx_seq.synth.log -c synth/kotrx_seq.tcl

build/kotrx_seq.spice: build/kotrx_seq.v scripts/cells2spice.py
	scripts/cells2spice.py $< $@
