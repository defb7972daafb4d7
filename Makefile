XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)

.PHONY: all netlists logic gds test check row plots layout_plot clean contributions lock_contributions crossings trim_crossings

all: netlists logic gds

-include mk/*.mk

netlists: $(NETLISTS)

# xschem exits 1 without a netlist when HOME has no .xschem
# a parent netlist carries its children, so every schematic is a prerequisite
$(BUILD)/netlist/%.spice: cells/%.sch $(wildcard cells/*.sch) $(wildcard cells/*.sym)
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1; append XSCHEM_LIBRARY_PATH :$(CURDIR)/cells' -o $(CURDIR)/$(@D) $<
	@test -s $@

gds: $(BUILD)/gds/dll_core.gds

# the script writes its cells beside the GDS, so it runs in that folder
$(BUILD)/gds/dll_core.gds: layout/dll_core.tcl
	@mkdir -p $(@D)
	rm -f $@
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/layout/dll_core.tcl </dev/null
	@test -s $@

test: all
	tclsh tests/run.tcl

# every configuration runs whole even when an earlier one fails
check: all
	status=0; \
	signoff run signoff/haytap.toml || status=1; \
	signoff run signoff/dll_core.toml || status=1; \
	tclsh tests/run.tcl || status=1; \
	exit $$status

row: all
	signoff sim signoff/haytap.toml transfer --corner tt

# control pair through lock, from a dll_lock run at tt
plots: all
	signoff sim signoff/haytap.toml dll_lock --corner tt
	gnuplot -e "data='$(BUILD)/signoff/haytap.sim.dll_lock/spec/dll_lock/tt/dll_lock_control.txt'; output='doc/plots/dll_lock_tt.png'; corner='tt'" scripts/plot_lock.gp

# the drawn line core, from the GDS that make gds writes
layout_plot: gds
	klayout -zz -rd gds=$(BUILD)/gds/dll_core.gds -rd png=doc/plots/dll_core_layout.png \
		-rd layers=$(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp -r scripts/layout_plot.py

clean:
	rm -rf $(BUILD)

# mismatch contribution table of the delay line at tt (doc/notes/dll_phase_spacing.md)
contributions: netlists
	tclsh scripts/line_contributions.tcl $(BUILD)/netlist $(BUILD)/contributions

# mismatch contribution table of the lock offset at tt (note on the lock offset), from the
# deck and extracted line of a nominal phase_spacing run
lock_contributions: all
	signoff sim signoff/haytap.toml phase_spacing --corner tt --samples 0 --out $(BUILD)/contributions/ps.tt
	tclsh scripts/lock_contributions.tcl $(BUILD)/contributions/ps.tt/spec/phase_spacing/tt $(BUILD)/contributions/lock.tt

# block benches at the crossings of the specification's ranges, outside CI
# (doc/notes/crossings.md); make -j runs the benches side by side
CROSSING_BENCHES := dll_range phase_nominal cp_loop relock comparator_noise comparator_delay az_loop switches ramp front_stop
CROSSING_CORNERS := slow_hot fast_cold fast_hot_low slow_cold_passives_low fast_hot_passives_high

crossings: $(CROSSING_BENCHES:%=crossing-%)

# the trim search with the sensor current 3 % off, at the corner where it hurts most
trim_crossings:
	$(MAKE) crossing-trim_search CROSSING_CORNERS="slow_cold_ibias_low fast_hot_ibias_high"

# every corner runs even when an earlier one fails, and the target fails after
crossing-%: all
	@mkdir -p $(BUILD)/crossings
	status=0; \
	for corner in $(CROSSING_CORNERS); do \
		log=$(BUILD)/crossings/$*.$$corner.log; \
		signoff sim benches/crossings.toml $* --corner $$corner -j 1 --out $(BUILD)/crossings/$*.$$corner \
			> $$log 2>&1 || { status=1; echo "$* $$corner failed ($$log)"; }; \
		tail -n 3 $$log; echo; \
	done; \
	exit $$status
