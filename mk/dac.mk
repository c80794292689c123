.PHONY: dac-switch dac-crossings dac-alone dac-seeds

DAC_CORNER ?= tt

DAC_CELLS := mitdrop_dac mitdrop_stack mitdrop_detector mitdrop_divider mitdrop_bias
DAC_NETLISTS := $(DAC_CELLS:%=build/xschem/%.spice)

# a scratch configuration of its own, so nothing locked is touched
define dac_config
kind = "models"
kit = "sky130"

[models]
no_liberty = "out-of-CI runs of the DAC benches"

[spice]
options = "gmin=1e-15"
init = ["set num_threads=1"]

[library]
cells = ["mitdrop_dac", "mitdrop_stack", "mitdrop_detector", "mitdrop_divider", "mitdrop_bias"]
schematic = "build/xschem/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ss_cold_passives_low"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_low_supply"
process = "ff"
vdd = 1.62
temp = 70
res = "low"
cap = "low"

[[corner]]
name = "ff_hot_passives_high"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[bench]]
name = "dac_alone"
deck = "benches/dac_alone.sp"

[[bench]]
name = "dac_switch"
deck = "benches/dac_switch.sp"

[[spec]]
name = "dnl"
figure = "dac.dnl_major_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "dnl_alone"
figure = "dac_alone.dnl_major_lsb"
max = 1.0
unit = "LSB"

[[spec]]
name = "leak"
figure = "dac_switch.leak_worst_pa"
max = 20
unit = "pA"
endef
export dac_config

build/dac/dac.toml: mk/dac.mk
	@mkdir -p $(@D)
	@printf '%s\n' "$$dac_config" > $@

# switch resistance at the slow and cold end, leakage at the fast and hot end, conn drop at both
dac-switch: build/dac/dac.toml $(DAC_NETLISTS)
	for corner in ss_cold tt ff_hot; do \
	  signoff sim build/dac/dac.toml dac_switch --corner $$corner --samples 0 --out build/dac/switch_$$corner || exit 1; \
	done

dac-alone: build/dac/dac.toml $(DAC_NETLISTS) vectors
	for corner in tt ss_cold ff_hot; do \
	  signoff sim build/dac/dac.toml dac_alone --corner $$corner --samples 0 --out build/dac/alone_$$corner || exit 1; \
	done

# the dac bench once at the crossings that the ranges allow
dac-crossings: build/dac/dac.toml $(DAC_NETLISTS) vectors
	for corner in ss_cold_passives_low ff_hot_low_supply ff_hot_passives_high; do \
	  signoff sim build/dac/dac.toml dac --corner $$corner --samples 0 --out build/dac/crossing_$$corner || exit 1; \
	done

# the locked row's 30 seeds at one corner, two at a time
dac-seeds: $(DAC_NETLISTS) vectors
	signoff sim signoff/mitdrop.toml dac --corner $(DAC_CORNER) -j 2 --out build/dac/seeds_$(DAC_CORNER)
