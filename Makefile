# nersize and its blocks

PDK := ihp-sg13g2
export PDK_ROOT PDK

KIT := $(PDK_ROOT)/$(PDK)
XSCHEMRC := $(KIT)/libs.tech/xschem/xschemrc
MAGICRC := $(KIT)/libs.tech/magic/ihp-sg13g2.magicrc

BLOCK := blocks/rc_oscillator
CELLS := comparator_h comparator_l bias timing
SHEETS := $(CELLS) logic rc_oscillator

NETLISTS := $(SHEETS:%=build/netlist/%.spice)

# A copy of the sources for a study, without build output; tar rather than git
# ls-files so that it also works in an exported tree
copy_tree = mkdir -p $(1) && tar -C $(CURDIR) --exclude=./build --exclude=./.git -cf - . | tar -C $(1) -xf -
LAYOUTS := $(CELLS:%=build/layout/%.gds)

.PHONY: all setup kit netlist layout pictures bias-layout timing-layout timing-splice test rules bench-pool crossings startup period timing-dc drift-share halved offset-parts layout-mutants convergence signoff clean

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

# The layout library and the netlist reader come in as Tcl packages, so every
# file of either remakes every GDS.
LAYOUT_LIBRARY := layout/pkgIndex.tcl $(wildcard layout/lib/*.tcl) layout/marks.py nersize/pkgIndex.tcl nersize/lib/netlist.tcl

build/layout/%.gds: $(BLOCK)/layout/%.tcl $(LAYOUT_LIBRARY) build/netlist/%.spice | kit
	@mkdir -p build/layout
	cd build/layout && TCLLIBPATH="$(CURDIR)/layout $(CURDIR)/nersize" NETLIST=../netlist/$*.spice CELL=$* \
	  magic -dnull -noconsole -rcfile $(MAGICRC) ../../$(BLOCK)/layout/$*.tcl </dev/null >$*.magic.log 2>&1
	@test -s $@ || { echo "error: $@ was not written, see build/layout/$*.magic.log" >&2; exit 1; }

# The bias cell's s-to-VSS resistance and VBN wiring capacitance, extracted, against hand
# values, and its start-up deck on the extracted netlist
bias-layout: setup netlist layout
	signoff extract signoff/rc_oscillator.toml bias
	tclsh $(BLOCK)/study/bias_layout.tcl build/extracted/bias.spice build/netlist/bias.spice \
	  build/layout/bias.gds build/bias_layout
	signoff sim $(BLOCK)/study/study.toml bias_ic --samples 0 --corner tt,slow_cold,fast_hot \
	  --out build/bias_layout/extracted_ic

# The timing cell's R_T, rhigh share, divider and taps, and the wiring capacitance of RAMP, VH
# and VL, extracted, against hand values
timing-layout: setup netlist layout
	signoff extract signoff/rc_oscillator.toml timing
	tclsh $(BLOCK)/study/timing_layout.tcl build/extracted/timing.spice build/netlist/timing.spice \
	  build/layout/timing.gds build/timing_layout

# The osc bench at tt on the block's schematic, once as it is and once with the timing
# cell's extracted netlist in place of its subcircuit, in a copy of the tree
timing-splice: setup netlist layout
	signoff extract signoff/rc_oscillator.toml timing
	rm -rf build/timing_splice
	$(call copy_tree,build/timing_splice)
	mkdir -p build/timing_splice/build/netlist
	cp build/netlist/*.spice build/timing_splice/build/netlist/
	tclsh $(BLOCK)/study/splice.tcl build/netlist/rc_oscillator.spice timing build/extracted/timing.spice \
	  >build/timing_splice/build/netlist/rc_oscillator.spice
	signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 0 \
	  --out build/timing_splice/schematic >build/timing_splice/schematic.out
	cd build/timing_splice && signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 0 \
	  --out build/spliced >spliced.out
	@grep -H '^osc tt:' build/timing_splice/schematic.out build/timing_splice/spliced.out

# Pictures of the laid-out cells for the docs, committed as generated
PICTURES := bias timing
pictures: layout
	@mkdir -p docs/pictures
	for cell in $(PICTURES); do \
	  klayout -zz -r tools/layout_picture.py -rd gds=build/layout/$$cell.gds -rd png=docs/pictures/$$cell.png -rd width=1600 || exit 1; \
	done

# The layout library's tests against the survivors of its mutant draw; a study, not a test
layout-mutants: setup build/netlist/comparator_h.spice
	python3 tools/layout_mutants.py

# Sizing rules of the block, fresh, at every corner of the limits file
rules: setup netlist
	tclsh nersize/nersize check $(BLOCK)/problem.tcl

test: setup netlist
	tclsh tests/all.tcl
	$(MAKE) --no-print-directory rules
	$(MAKE) --no-print-directory startup

# Pool speedup and cached rerun on 16 short decks; a benchmark, not a test
bench-pool: setup
	tclsh tools/bench_pool.tcl

SEVEN := tt,ss,ff,sf,fs,slow_cold,fast_hot

# The osc bench at the crossings of the ranges and at 0 degC on the schematic; a study, not part of CI
SLOW_CROSSINGS := ss_wcs_cold_3v6,ss_wcs_hot_3v0,ss_wcs_hot_3v6,ss_bcs_cold_3v0,ss_bcs_cold_3v6,ss_bcs_hot_3v0,ss_bcs_hot_3v6
FAST_CROSSINGS := ff_wcs_cold_3v0,ff_wcs_cold_3v6,ff_wcs_hot_3v0,ff_wcs_hot_3v6,ff_bcs_cold_3v0,ff_bcs_cold_3v6,ff_bcs_hot_3v0
ZERO_CROSSINGS := ff_bcs_zero_3v6,ss_wcs_zero_3v0

crossings: setup netlist
	signoff sim $(BLOCK)/study/study.toml osc --schematic --samples 0 \
	  --corner $(SLOW_CROSSINGS),$(FAST_CROSSINGS),$(ZERO_CROSSINGS) --out build/crossings
	cat build/crossings/spec/values.csv

# The bias cell alone leaving its zero-current state, from an .ic at the seven corners and the
# crossings and on 1 us and 100 us supply ramps, each case also on a copy without the start-up
# device XM8. Short enough to run in the tests; a failed run leaves its case without figures, which fails it.
STARTUP_CORNERS := $(SEVEN),$(SLOW_CROSSINGS),$(FAST_CROSSINGS),$(ZERO_CROSSINGS)

startup: setup netlist
	rm -rf build/startup
	$(call copy_tree,build/startup/no_xm8)
	patch -s -d build/startup/no_xm8 -p1 <$(BLOCK)/study/no_startup_device.patch
	$(MAKE) --no-print-directory -C build/startup/no_xm8 netlist >build/startup/no_xm8/netlist.out
	grep -q '^XM5 ' build/startup/no_xm8/build/netlist/bias.spice
	! grep -q '^XM8 ' build/startup/no_xm8/build/netlist/bias.spice
	-signoff sim $(BLOCK)/study/study.toml bias_ic --schematic --samples 0 \
	  --corner $(STARTUP_CORNERS) --out build/startup/with_ic >build/startup/with_ic.out 2>&1
	-signoff sim $(BLOCK)/study/study.toml bias_ramp --schematic --samples 0 \
	  --corner slow_cold,fast_hot --at ramp_us=1,100 --out build/startup/with_ramp >build/startup/with_ramp.out 2>&1
	-cd build/startup/no_xm8 && signoff sim $(BLOCK)/study/study.toml bias_ic --schematic --samples 0 \
	  --corner $(STARTUP_CORNERS) --out build/ic >../without_ic.out 2>&1
	-cd build/startup/no_xm8 && signoff sim $(BLOCK)/study/study.toml bias_ramp --schematic --samples 0 \
	  --corner slow_cold,fast_hot --at ramp_us=1,100 --out build/ramp >../without_ramp.out 2>&1
	tclsh $(BLOCK)/study/startup.tcl $(STARTUP_CORNERS) build/startup/with_ic.out build/startup/with_ramp.out \
	  build/startup/without_ic.out build/startup/without_ramp.out

# Loop delays, ramp turning points and ramp duty at tt, for the hand check of the period
period: setup netlist
	signoff sim $(BLOCK)/study/study.toml period --corner tt --schematic --samples 0 --out build/period

# Each matched group's part of the comparators' offsets at tt, on the schematic.
# ngspice reads its .spiceinit from HOME when the working folder has none.
offset-parts: setup netlist
	mkdir -p build/offset
	cp $(KIT)/libs.tech/ngspice/.spiceinit build/offset/
	HOME=$(CURDIR)/build/offset PDK=$(PDK) ngspice -b $(BLOCK)/study/offset_parts.sp >build/offset/offset_parts.log 2>&1
	grep -E '^(comparator_[hl]|device|group|rss|xm[0-9]|pair|mirror|tail|stage|source|bias) ' build/offset/offset_parts.log

# R_T, the divider and its taps at DC at tt, and R_T by hand from the kit's figures
timing-dc: setup netlist
	signoff sim $(BLOCK)/study/study.toml timing_dc --corner tt --schematic --samples 0 --out build/timing_dc
	tclsh $(BLOCK)/study/rt_hand.tcl build/netlist/timing.spice

# R_T's rhigh share in whole rhigh units, each count with the rppd length that holds R_T at tt.
# Each share is a copy of the tree with the timing sheet written again; its drift at tt, ss and
# ff and its frequency at the seven corners of the limits file, on the schematic. A study, not part of CI.
SHARES := 0:78.85u 2:75.43u 3:73.72u 4:72u 5:70.29u

drift-share: setup
	rm -rf build/drift_share
	set -e; for share in $(SHARES); do \
	  n=$${share%%:*}; l=$${share#*:}; d=build/drift_share/rhigh$$n; \
	  $(call copy_tree,$$d); \
	  python3 tools/sheets/timing.py $$d/$(BLOCK)/schematic/timing.sch $$n $$l; \
	  $(MAKE) --no-print-directory -C $$d netlist >$$d/netlist.out; \
	  tclsh $(BLOCK)/study/rt_hand.tcl $$d/build/netlist/timing.spice >$$d/hand.out; \
	  (cd $$d && signoff sim signoff/rc_oscillator.toml temperature --corner tt,ss,ff \
	    --schematic --samples 0 --out build/temperature >temperature.out) || touch $$d/failed; \
	  (cd $$d && signoff sim signoff/rc_oscillator.toml osc --corner $(SEVEN) \
	    --schematic --samples 0 --out build/osc >osc.out) || touch $$d/failed; \
	done
	@for share in $(SHARES); do \
	  d=build/drift_share/rhigh$${share%%:*}; \
	  echo "rhigh units $${share%%:*}, rppd units $${share#*:}:"; \
	  grep -E '^(rhigh_share_pct|r_t_hand_kohm|f_drift_hand_pct) ' $$d/hand.out; \
	  grep -E '^temperature [a-z_]+:' $$d/temperature.out | grep -oE '^temperature [a-z_]+:|drift_pct=[0-9.]+|ngspice: [^;]*' | paste -d' ' - -; \
	  grep -E '^osc [a-z_]+:' $$d/osc.out | grep -oE '^osc [a-z_]+:|freq_mhz=[0-9.]+|ngspice: [^;]*' | paste -d' ' - -; \
	done
	@! ls build/drift_share/*/failed 2>/dev/null || { echo "error: a run failed in the shares above" >&2; exit 1; }

# The halved-input copy at tt on the schematic; a study, not part of CI.
# The copy's block netlist must hold M2 of comparator_h at 5u beside M1 at 10u before it is simulated.
halved: setup
	rm -rf build/halved
	$(call copy_tree,build/halved)
	patch -s -d build/halved -p1 <tests/faults/halved_input_rule.patch
	$(MAKE) --no-print-directory -C build/halved netlist
	awk '/^\.subckt comparator_h /,/^\.ends/' build/halved/build/netlist/rc_oscillator.spice | \
	  grep -E '^XM[12] ' | tee build/halved/pair.txt
	grep -q '^XM1 .* w=10u l=2u ng=2 ' build/halved/pair.txt
	grep -q '^XM2 .* w=5u l=2u ng=2 ' build/halved/pair.txt
	cd build/halved && signoff sim signoff/rc_oscillator.toml osc --corner tt --schematic --samples 0

# The single bias pull-up against the stacked pair it replaced, and nersize check on two harsh
# trees, on copies of the tree; a study, not part of CI. HARSH=1 runs the harsh trees alone.
# Make's shell has no pipefail, so the study's status goes through a file to get past tee.
convergence: setup
	rm -rf build/convergence
	mkdir -p build/convergence
	{ tclsh $(BLOCK)/study/convergence.tcl $(if $(HARSH),--harsh) 2>&1; echo $$? >build/convergence/status; } | tee build/convergence/study.out
	@test "$$(cat build/convergence/status)" = 0

signoff: setup all
	signoff run signoff/rc_oscillator.toml

clean:
	rm -rf build
