.PHONY: unit gain test-stack

unit:
	@mkdir -p build/unit
	tclsh benches/unit/unit.tcl build/unit > build/unit/table.txt
	@cat build/unit/table.txt

gain: build/xschem/mitdrop_stack.spice build/xschem/mitdrop_dac.spice build/xschem/mitdrop_divider.spice
	@mkdir -p build/gain
	tclsh benches/unit/gain.tcl build/gain > build/gain/table.txt
	@cat build/gain/table.txt


test-stack:
	tclsh tests/all.tcl -file "cross.test unit.test"
