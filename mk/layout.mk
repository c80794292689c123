MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_CELLS := mitdrop_dac mitdrop_stack
PYTHON_EXE ?= python3

.PHONY: layout layout-png layout-plates

layout: $(LAYOUT_CELLS:%=build/layout/%.gds)

# magic keeps cells it has loaded, so each cell is drawn in a fresh folder,
# and it exits 0 after an error in the script, so the log decides
build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$*
	@mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../$< < /dev/null > magic.log 2>&1
	@if grep -q '^Error' build/layout/$*/magic.log || ! test -s build/layout/$*/$*.gds; then \
	  tail -20 build/layout/$*/magic.log; exit 1; fi
	cp build/layout/$*/$*.gds $@

layout-png: $(LAYOUT_CELLS:%=doc/%_layout.png)

doc/%_layout.png: build/layout/%.gds layout/render.py
	$(PYTHON_EXE) layout/render.py $< $@ 1000

# extracted top-plate wiring of the DAC, which must match within 1 fF
layout-plates: build/layout/mitdrop_dac.gds
	signoff extract signoff/mitdrop_dac.toml mitdrop_dac
	tclsh measure/plates.tcl build/extracted/mitdrop_dac.spice
