LOGIC_RTL ?= rtl
LOGIC_BUILD ?= build/logic
LOGIC_FLAGS ?=
LOGIC_FILES = mitdrop_select.sv mitdrop_sequencer.sv mitdrop_phase_cal.sv mitdrop_phase_map.sv mitdrop_step.sv \
	mitdrop_search.sv mitdrop_test.sv mitdrop_logic.sv mitdrop_step_top.sv
LOGIC_SOURCES = $(addprefix $(LOGIC_RTL)/,$(LOGIC_FILES))
LOGIC_BENCH = $(addprefix benches/logic/,mitdrop_bench_pkg.sv mitdrop_drive_monitor.sv mitdrop_step_harness.sv \
	mitdrop_search_harness.sv mitdrop_logic_tb.sv)
LOGIC_MODEL = model/mitdrop_core_model.sv
LOGIC_VVP = $(LOGIC_BUILD)/mitdrop_logic_tb.vvp
COSIM_VVP = build/cosim/mitdrop_cosim.vvp build/cosim/mitdrop_cosim_pair.vvp

.PHONY: logic-test logic-bench logic-lint logic-unit cosim

# iverilog can leave a partial file behind, so it writes a temporary one first
$(LOGIC_VVP): $(LOGIC_BENCH) $(LOGIC_MODEL) $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s mitdrop_logic_tb -o $@.tmp $^
	mv $@.tmp $@

logic-test: $(LOGIC_VVP)
	vvp -n $< +strict $(LOGIC_FLAGS)

logic-bench: $(LOGIC_VVP)
	vvp -n $<

logic-lint: $(LOGIC_SOURCES)
	verilator --lint-only -Wall --top-module mitdrop_logic $^
	verilator --lint-only -Wall --top-module mitdrop_step_top $^

logic-unit:
	tclsh tests/logic.test

cosim: $(COSIM_VVP)

build/cosim/%.vvp: benches/cosim/mitdrop_cosim.sv $(LOGIC_SOURCES)
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -s $* -o $@.tmp $^
	mv $@.tmp $@
