.PHONY: unit gain legs stack-crossings test-stack

unit:
	@mkdir -p build/unit
	tclsh benches/unit/unit.tcl build/unit > build/unit/table.txt
	@cat build/unit/table.txt

gain: netlist
	@mkdir -p build/gain
	tclsh benches/unit/gain.tcl build/gain > build/gain/table.txt
	@cat build/gain/table.txt

# ratio of the node alone at 1.62 and 1.98 V, at the unit's select for each corner
legs: build/xschem/mitdrop_stack.spice
	@mkdir -p build/legs
	LEGS_CORNERS="{tt 27 4 tt} {ss 0 6 tt} {tt 70 4 tt} {ss 70 6 tt} {ff 70 2 tt}" \
	  tclsh benches/unit/legs.tcl build/legs > build/legs/table.txt
	@cat build/legs/table.txt

# the stack at the crossings of process, temperature and passives, outside the named corners
stack-crossings: build/xschem/mitdrop_stack.spice
	@mkdir -p build/stack-crossings
	LEGS_CORNERS="{ss 0 6 low} {ff 70 2 tt} {ff 70 2 high}" \
	  tclsh benches/unit/legs.tcl build/stack-crossings > build/stack-crossings/table.txt
	@cat build/stack-crossings/table.txt

test-stack:
	tclsh tests/all.tcl -file "cross.test unit.test"
