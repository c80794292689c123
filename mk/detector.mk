DETECTOR_CELLS := mitdrop_detector mitdrop_bias mitdrop_divider
DETECTOR_NETLISTS := $(DETECTOR_CELLS:%=build/xschem/%.spice)
DETECTOR_SIM = signoff sim signoff/mitdrop.toml offset startup -j 2

.PHONY: detector-sim detector-cross

# corners, with the 50-seed offset at tt; logs are kept in build/detector
detector-sim: $(DETECTOR_NETLISTS)
	@mkdir -p build/detector
	$(DETECTOR_SIM) --corner tt,ss_cold,ff_hot --out build/detector/sim > build/detector/sim.log 2>&1; \
	  status=$$?; cat build/detector/sim.log; exit $$status

# supply against process and temperature: fast and hot at 1.62 V, slow and cold at 1.98 V
detector-cross: $(DETECTOR_NETLISTS)
	@mkdir -p build/detector
	$(DETECTOR_SIM) --corner ff_hot --at vdd=1.62 --samples 0 --out build/detector/fast_low > build/detector/fast_low.log 2>&1; \
	  status=$$?; cat build/detector/fast_low.log; test $$status -eq 0
	$(DETECTOR_SIM) --corner ss_cold --at vdd=1.98 --samples 0 --out build/detector/slow_high > build/detector/slow_high.log 2>&1; \
	  status=$$?; cat build/detector/slow_high.log; test $$status -eq 0
