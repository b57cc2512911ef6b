# kusel build and sign-off

MAGIC = magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
PRIMITIVE_CELLS = cc_pair_tc guard_ring_tc mirror_tc switch_array_tc
CELLS = $(PRIMITIVE_CELLS) comparator
NETLIST_CELLS = $(PRIMITIVE_CELLS) comparator
KUSEL = $(wildcard kusel/*.tcl)
LAYOUT_CHECKS = cc_pair_tc:d1:d2 guard_ring_tc:d1:d2 mirror_tc:din:dout switch_array_tc comparator:d1:d2

.PHONY: all layouts netlists design-netlist design signoff release test check-layout analysis loop-study loop-comparator loop-comparator-extracted clean
.DELETE_ON_ERROR:

all: signoff

layouts: $(CELLS:%=build/gds/%.gds)

netlists: $(NETLIST_CELLS:%=build/netlist/%.spice)

build/gds/%.gds: cells/%/layout.tcl cells/draw.tcl $(KUSEL)
	CELL=$* $(MAGIC) cells/draw.tcl </dev/null
	test -s $@

build/gds/comparator.gds: cells/comparator/rows.tcl

.SECONDEXPANSION:
build/netlist/%.spice: cells/$$*/$$*.sch cells/netlist.sh
	cells/netlist.sh $* $@

design-netlist: build/netlist/comparator_design.spice

build/netlist/comparator_design.spice: build/netlist/comparator.spice cells/comparator/design.tcl cells/comparator/devices.tcl cells/comparator/rows.tcl kusel/rules.tcl kusel/draw.tcl
	tclsh cells/comparator/design.tcl build/netlist/comparator.spice $@

design: design-netlist
	signoff sim signoff/design.toml delay --schematic

signoff: layouts netlists
	signoff run signoff/primitives.toml
	signoff run signoff/injector.toml

release: layouts netlists
	signoff run signoff/injector_full.toml --release

test: check-layout netlists
	tclsh tests/all.tcl

analysis:
	tclsh analysis/injection.tcl
	tclsh analysis/tracking.tcl

loop-study:
	tclsh analysis/loop_study.tcl

loop-comparator: netlists
	tclsh analysis/loop_comparator.tcl

loop-comparator-extracted: layouts netlists
	signoff extract signoff/injector.toml comparator
	tclsh analysis/loop_comparator.tcl extracted

check-layout: layouts
	CHECKS="$(LAYOUT_CHECKS)" $(MAGIC) cells/check.tcl </dev/null

clean:
	rm -rf build
