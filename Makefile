ZULU := bin/zulu-drift
SIGNOFF_CONFIG := signoff/zulu-drift.toml
LIBRARY_CONFIG := signoff/zulu-drift-library.toml
GRIDS := refined
AGED := aged_balanced_tt_125C_1v80 aged_idle_low_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80
CORNERS := fresh_tt_025C_1v80 fresh_tt_125C_1v80 $(AGED)
PATHS := path_chain path_ebufn_chain path_ebufn_enable

.PHONY: library check tests nbti axes calibration clean

# Main job: every cell and corner on refined grids, with reports. GRIDS=committed
# characterises on the committed grids without refining them again.
library: nbti
	$(ZULU) flows/library.tcl $(GRIDS)
	$(ZULU) flows/stress.tcl
	$(ZULU) flows/ageing.tcl
	$(ZULU) flows/scenarios.tcl
	mkdir -p reports/liberty
	cp build/sample/*/*.lib reports/liberty/
	$(foreach design,$(PATHS),$(ZULU) flows/path.tcl designs/$(design).v $(CORNERS) &&) true
	cat $(foreach design,$(PATHS),$(foreach corner,$(CORNERS),build/reports/path_$(design)_$(corner).txt) build/reports/path_ageing_$(design).txt) > reports/path.txt
	$(ZULU) flows/sdf.tcl designs/path_chain.v $(AGED)
	cat $(foreach corner,$(AGED),build/reports/sdf_$(corner).txt) > reports/sdf.txt
	$(ZULU) flows/map.tcl $(CORNERS)
	$(ZULU) flows/derate.tcl $(AGED)
	cat $(foreach corner,$(AGED),build/reports/derate_$(corner).txt) > reports/derate.txt
	$(ZULU) flows/disable.tcl $(CORNERS)
	cat $(foreach corner,$(CORNERS),build/reports/disable_$(corner).txt) > reports/disable.txt
	$(ZULU) flows/mis.tcl reports/mis.md "make library" $(CORNERS)
	cat $(foreach corner,$(CORNERS),build/reports/mis_check_$(corner).txt) > reports/mis_check.txt
	$(ZULU) flows/engines.tcl reports/engines.md "make library" "clock_mixed balanced_1d" inv_1 inv_4 nand3_1 aoi22_1 mux2_1 ebufn_2
	signoff run $(LIBRARY_CONFIG)
	tclsh flows/signoff_report.tcl build/signoff/zulu-drift-library/report.json reports/signoff.md "make library$(if $(filter committed,$(GRIDS)), GRIDS=committed)"

# CI: the fixed sample on committed grids, the tests, own checks and sign-off.
check: nbti
	sh flows/check.sh

tests: nbti
	tclsh tests/all.tcl

# Phase-space axes: calibrated on the full engine and committed, so that
# neither CI nor the main job calibrates again.
axes: nbti
	$(ZULU) flows/psb_axes.tcl

# The set that the axes are calibrated on, drawn from a fixed seed and
# committed; drawing it again gives the same file.
calibration:
	$(ZULU) flows/calibration_set.tcl

# The trap arithmetic, a Tcl extension built with stubs into build/nbti.
nbti:
	$(MAKE) -C src/nbti

clean:
	rm -rf build
