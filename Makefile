PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
LEAVES := mitdrop_dac mitdrop_stack mitdrop_detector mitdrop_divider mitdrop_bias mitdrop_phase
NETLISTS := $(LEAVES:%=build/xschem/%.spice)

.PHONY: all netlist vectors test step clean

all: netlist vectors cosim layout model-harness

netlist: $(NETLISTS)

vectors: build/benches/dac.vec

build/benches/dac.vec: measure/dacseq.tcl
	@mkdir -p $(@D)
	tclsh measure/dacseq.tcl $@

# the whole circuit at typical, one step with its counts, ratio and current
step: all
	signoff sim signoff/mitdrop.toml step --corner tt

test: all logic-test
	tclsh tests/all.tcl

# xschem exits 1 without a netlist when HOME has no .xschem folder
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(@D) -N $(@F) $<
	@test -s $@

clean:
	rm -rf build

-include mk/*.mk
