export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

CELLS := npn_array ptat_loop startup gain_cells filter buffer level_shifter c_dec
DRAWN := npn_array ptat_loop startup gain_cells filter c_dec level_shifter buffer
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all netlists layout rules pictures plots crossings main test unit signoff clean

all: netlists layout

netlists: $(NETLISTS) $(LVS_NETLISTS)

# cells typed out by a script of their own; the schematic is committed beside it
.PRECIOUS: xschem/%.sch
xschem/%.sch: xschem/%.tcl xschem/schematic.tcl
	tclsh $<

build/netlist/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# wire loads (cw_*) carry lvs_ignore, so this copy leaves them out
build/lvs/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	$(XSCHEM) --tcl 'set top_is_subckt 1; set lvs_ignore 1; set undo_type memory' -o $(@D) $<
	@test -s $@

# magic reads its script from the project's root; a script that stops leaves no GDS behind
layout: $(DRAWN:%=build/layout/%.gds) build/layout/gelref.gds build/lvs/gelref.spice

# the leaves' scripts take sizes and nets from their LVS netlists
build/layout/%.gds: layout/%.tcl layout/placement.tcl build/lvs/%.spice
	@mkdir -p $(@D)
	@rm -f $@
	timeout 900 magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/$*.log 2>&1
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

# the whole reference from the drawn leaves
build/layout/gelref.gds: layout/gelref.tcl $(CELLS:%=build/layout/%.gds)
	@mkdir -p $(@D)
	@rm -f $@
	timeout 900 magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >build/layout/gelref.log 2>&1
	@test -s $@ || { tail -20 build/layout/gelref.log; exit 1; }

# its LVS netlist: the leaves' own and the top cell without its wire loads
build/lvs/gelref.spice: $(LVS_NETLISTS) netlist/gelref.spice
	cat $(LVS_NETLISTS) > $@
	sed -n '/^\.subckt gelref/,/^\.ends gelref/p' netlist/gelref.spice | grep -v '^cw_' >> $@

# the wide-line spacings of every drawn cell and of the assembly, by the project's own runset
rules: layout
	tclsh scripts/layout_rules.tcl build/rules $(DRAWN:%=build/layout/%.gds) build/layout/gelref.gds

# pictures of the drawn leaves for doc/, committed; CI does not make them
PYTHON_EXE ?= python3
pictures: $(DRAWN:%=doc/layout_%.png) doc/layout_gelref.png

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

# datasheet curves, committed; CI does not make them
PLOT_RUNS := $(foreach bench,tc model startup,$(foreach corner,tt slow_cold fast_hot,$(bench)@$(corner))) \
	kick_fast@tt kick_lp@tt noise@tt

plots: $(PLOT_RUNS:%=build/plots/%/done)
	command -v gnuplot >/dev/null || apt-get install -y gnuplot-nox
	tclsh scripts/plots.tcl

# signoff sim exits 1 on a missed row, which still leaves its waveforms; scripts/plots.tcl
# refuses a waveform file that is missing
build/plots/%/done: | netlists layout
	signoff sim signoff/gelref.toml $(firstword $(subst @, ,$*)) --corner $(lastword $(subst @, ,$*)) --out build/plots/$* || true
	touch $@

# each block's shortest bench at the crossings of the ranges, once, outside CI
crossings: netlists layout
	tclsh scripts/crossings.tcl "npn filter pm_bias cells pm_buffer" & tclsh scripts/crossings.tcl "startup kick_fast kick_lp dcop"; wait
	tclsh scripts/crossings.tcl "startup_fast_ramp dip" "tt slow_cold fast_hot" & tclsh scripts/crossings.tcl startup_slow "ff_hot_low ss_hot_low"; wait
	tclsh scripts/crossings.tcl startup_fast \
		"ff_hot_low ss_hot_low ff_cold_high ff_passives_worst ss_passives_best ss_cold_high tt_cold_low tt_hot_high"

main: netlists layout
	signoff sim signoff/gelref.toml main --corner tt

unit:
	tclsh tests/all.tcl

signoff: netlists layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit rules signoff

clean:
	rm -rf build
