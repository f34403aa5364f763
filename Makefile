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

.PHONY: all netlists pump test clean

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

# whole circuit at typical
pump: netlists
	signoff sim $(CONFIG) pump --corner typical

# everything that CI runs
test: netlists
	bash tests/run_all.sh

clean:
	rm -rf build
