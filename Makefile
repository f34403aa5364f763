# ------------------------------------------------------------------------------
# Makefile: netlists, benches and CI of fringepump
# ------------------------------------------------------------------------------

PDK_ROOT ?= /opt/pdk
PDK      ?= ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG   := signoff/fringepump.toml
CELLS    := pump_core oscillator divider phase_generator ready_detector trim_select
NETLISTS := $(CELLS:%=build/%.spice)

KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
export KLAYOUT_PATH

.PHONY: all netlists layout extract plot pump crossings test clean

all: netlists

netlists: $(NETLISTS)

# xschem netlists
# xschem exits 0 on a schematic it cannot read, so the .subckt line is checked.
build/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ || { echo "no .subckt $* in $@"; rm -f $@; exit 1; }

# drawn core
layout: build/gds/pump_core.gds

build/gds/pump_core.gds: layout/pump_core.py
	@mkdir -p build/gds
	PUMP_CORE_GDS=$@ klayout -zz -r layout/pump_core.py

# layout versus schematic and the extracted netlist of the core
extract: layout build/pump_core.spice
	signoff extract signoff/pump_core.toml pump_core

# picture of the drawn core
plot: doc/pump_core_layout.png

doc/pump_core_layout.png: build/gds/pump_core.gds layout/plot_layout.py
	klayout -zz -r layout/plot_layout.py -rd gds=$< -rd png=$@

# whole circuit at typical
pump: netlists
	signoff sim $(CONFIG) pump --corner typical

# block benches at the crossings of the ranges, outside CI
crossings: netlists layout
	signoff run crossings/crossings.toml; \
	python3 crossings/table.py build/signoff/crossings/report.json > doc/crossings.md

# everything that CI runs
test: netlists layout
	bash tests/run_all.sh

clean:
	rm -rf build
