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

.PHONY: all netlist schematic-compare synth layout layout-png chain bench crossings psrr-seeds seq flow test signoff check clean

all: netlist synth layout

# ONE BENCH AT ONE CORNER
chain: all
	signoff sim $(CONFIG) chain --corner tt

bench: all
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# TESTS AND SIGN-OFF
test:
	python3 -m pytest -q tests

# Every configuration is run even when one fails, and the last verdict is the one printed last.
signoff: all
	@status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || status=1; \
	done; exit $$status

check: test signoff

# SCHEMATICS
netlist: $(NETLISTS) build/kotrx_metered.spice

# The analog level with an ammeter in each block's feed, which the benches include
build/kotrx_metered.spice: spice/kotrx_core.spice spice/kotrx_analog.spice scripts/meter_feeds
	@mkdir -p build
	scripts/meter_feeds spice/kotrx_core.spice spice/kotrx_analog.spice $@

# xschem exits without a netlist when HOME has no .xschem, so a private HOME is kept in build/
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xhome/.xschem
	HOME=$(CURDIR)/build/xhome xschem --rcfile $(XSCHEMRC) -n -s -q -x \
	  --tcl 'set top_is_subckt 1; set undo_type memory' -o build $<
	@grep -q '^\.subckt $*' $@ || { echo "no .subckt $* in $@" >&2; rm -f $@; exit 1; }

# Netgen and a sorted text diff, each leaf of REVISION (default: before the redraw) against
# the work tree. Not part of CI. Recorded in doc/schematics.rst.
schematic-compare:
	scripts/compare_schematics $(REVISION)

clean:
	rm -rf build

# SEQUENCER GATES
synth: build/kotrx_seq.v build/kotrx_seq.spice

# abc writes its scratch files under TMPDIR, so it is pinned to /tmp
build/kotrx_seq.v: rtl/kotrx_seq.sv synth/kotrx_seq.tcl
	@mkdir -p build
	TMPDIR=/tmp yosys -q -l build/kotrx_seq.synth.log -c synth/kotrx_seq.tcl

build/kotrx_seq.spice: build/kotrx_seq.v scripts/cells2spice.py
	scripts/cells2spice.py $< $@

# SEQUENCER BENCH AND FLOW
# The same command benches that signoff runs, by hand, into build/seq and build/flow.
seq: build/kotrx_seq.v
	tb/run_seq

flow:
	flow/run

# LAYOUT
# Each script draws one cell on the kit's device generators and writes it, with the
# generated device cells, into build/layout. The core places three of the leaves.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := kotrx_bias kotrx_lna kotrx_balun kotrx_mixer kotrx_lobuf
layout: $(DRAWN:%=build/layout/%.mag) build/layout/kotrx_core.mag

build/layout/%.mag: layout/%.tcl layout/common.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< > build/layout/$*.log 2>&1 < /dev/null || { tail -20 build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "no $@" >&2; exit 1; }

build/layout/kotrx_core.mag: build/layout/kotrx_lna.mag build/layout/kotrx_balun.mag build/layout/kotrx_mixer.mag

# CROSSINGS
# Corners outside the lock, run by hand and recorded in doc/crossings.rst.
crossings: all
	signoff run benches/crossings.toml

# SUPPLY REJECTION OVER 100 SEEDS
# Tails of the mismatch spread at typical and at the worst corner of the eight-sample
# row, recorded in doc/supply_rejection.rst. Each corner keeps its own run folder.
psrr-seeds: all
	signoff sim $(CONFIG) psrr --corner tt --samples 100 --out build/signoff/psrr-seeds-tt
	signoff sim $(CONFIG) psrr --corner ss_cold --samples 100 --out build/signoff/psrr-seeds-ss_cold

# LAYOUT PICTURES
# doc/*_layout.png are committed; this target writes them again from the drawn cells.
# The core is drawn 1200 pixels wide, the two small leaves 600.
PICTURED := kotrx_core:1200 kotrx_bias:600 kotrx_lobuf:600
layout-png: layout
	signoff extract signoff/kotrx_core.toml $(foreach item,$(PICTURED),$(firstword $(subst :, ,$(item))))
	for item in $(PICTURED); do cell=$${item%:*}; \
	  klayout -zz -r scripts/layout_png.py -rd gds=build/extracted/$$cell.gds -rd width=$${item#*:} \
	    -rd png=doc/$${cell}_layout.png -rd lyp=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp || exit 1; \
	done

# DATASHEET PLOTS
# Draws doc/datasheet_*.png from the sign-off run in PLOTS_RUN (not part of CI). The
# footnote of each plot carries PLOTS_NOTE, which should name the run and its commit.
PLOTS_RUN ?= build/signoff/kotrx/spec
PLOTS_NOTE ?=
.PHONY: datasheet-plots
datasheet-plots:
	python3 -c 'import matplotlib' 2>/dev/null || python3 -m pip install matplotlib
	python3 scripts/datasheet_plots.py $(PLOTS_RUN) --note "$(PLOTS_NOTE)"
