CELLS := npn_array ptat_loop startup gain_cells filter buffer level_shifter
XSCHEM := xschem -n -s -q -x --rcfile xschem/xschemrc
NETLISTS := $(CELLS:%=build/netlist/%.spice)
LVS_NETLISTS := $(CELLS:%=build/lvs/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

export PDK_ROOT ?= /opt/pdk
export PDK ?= ihp-sg13g2

.PHONY: all netlists main test unit signoff clean

all: netlists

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

main: netlists
	signoff sim signoff/gelref.toml main --corner tt

unit:
	tclsh tests/all.tcl

signoff: netlists
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: netlists unit signoff

clean:
	rm -rf build
