# nersize and its blocks

PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

BLOCK := blocks/rc_oscillator
CELLS := comparator_h comparator_l
SHEETS := $(CELLS) bias timing logic rc_oscillator

NETLISTS := $(SHEETS:%=build/netlist/%.spice)
LAYOUTS := $(CELLS:%=build/layout/%.gds)

.PHONY: all setup kit netlist layout test rules bench-pool signoff clean

all: netlist layout

setup:
	tools/setup

kit:
	@test -n "$(PDK_ROOT)" || { echo "error: PDK_ROOT is not set, it must name the folder of the process kits" >&2; exit 1; }
	@test "$(PDK)" = ihp-sg13g2 || { echo "error: PDK=$(PDK) is not supported, the blocks are drawn in ihp-sg13g2" >&2; exit 1; }
	@test -d "$(KIT)/libs.tech" || { echo "error: no kit at $(KIT)" >&2; exit 1; }

netlist: $(NETLISTS)

layout: $(LAYOUTS)

# xschem keeps per-user state under HOME, so it gets a private one
build/netlist/%.spice: $(BLOCK)/schematic/%.sch | kit
	@mkdir -p build/netlist build/home/.xschem
	HOME=$(CURDIR)/build/home xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(CURDIR)/build/netlist -N $*.spice $< >build/netlist/$*.xschem.log 2>&1
	@grep -q '^\.subckt $* ' $@ || { echo "error: $@ has no .subckt $*" >&2; exit 1; }

# The block's netlist holds every sheet below it, so any sheet or symbol of the hierarchy remakes it.
build/netlist/rc_oscillator.spice: $(wildcard $(BLOCK)/schematic/*.sch $(BLOCK)/schematic/*.sym)

build/layout/%.gds: $(BLOCK)/layout/%.tcl $(wildcard $(BLOCK)/layout/lib/*.tcl) nersize/lib/netlist.tcl build/netlist/%.spice | kit
	@mkdir -p build/layout
	cd build/layout && NETLIST=../netlist/$*.spice CELL=$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../$(BLOCK)/layout/$*.tcl </dev/null >$*.magic.log 2>&1
	@test -s $@ || { echo "error: $@ was not written, see build/layout/$*.magic.log" >&2; exit 1; }

# Sizing rules of the block, fresh, at every corner of the limits file
rules: setup netlist
	tclsh nersize/nersize check $(BLOCK)/problem.tcl

test: setup netlist
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory rules

# Pool speedup and cached rerun on 16 short decks; a benchmark, not a test
bench-pool: setup
	tclsh tools/bench_pool.tcl

signoff: setup all
	signoff run signoff/rc_oscillator.toml

clean:
	rm -rf build
