MODEL_HARNESS := build/model/harness/Vmitdrop_model_tb
MODEL_SOURCES = model/mitdrop_core_model.sv $(wildcard rtl/*.sv) benches/model/mitdrop_model_tb.sv

.PHONY: model-harness

model-harness: $(MODEL_HARNESS)

# verilator runs the full searches about ten times faster than Icarus
$(MODEL_HARNESS): $(MODEL_SOURCES)
	@mkdir -p $(@D)
	verilator --binary --timing -O2 -Wno-fatal -Wno-WIDTH -Wno-UNUSED --top-module mitdrop_model_tb \
	  -Mdir $(@D)/obj -o ../Vmitdrop_model_tb $(MODEL_SOURCES) >$(@D)/verilator.log 2>&1 \
	  || { tail -20 $(@D)/verilator.log; exit 1; }

# the model bench at one corner and its temperatures, on a copy of the configuration with the
# bench added, because its transistor runs do not fit the CI budget
MODEL_CORNER ?= tt
.PHONY: model-sim
model-sim: all
	@mkdir -p build/model
	cat signoff/mitdrop.toml benches/model/bench.toml > build/model/mitdrop.toml
	signoff sim build/model/mitdrop.toml model --corner $(MODEL_CORNER) --out build/model/$(MODEL_CORNER)
