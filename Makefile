ZULU := bin/zulu-drift
SIGNOFF_CONFIG := signoff/zulu-drift.toml
LIBRARY_CONFIG := signoff/zulu-drift-library.toml
GRIDS := refined
CORNERS := fresh_tt_025C_1v80 fresh_tt_125C_1v80 aged_balanced_tt_125C_1v80 aged_idle_low_tt_125C_1v80 aged_clock_10hz_25pct_tt_125C_1v80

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
	$(ZULU) flows/path.tcl designs/path_chain.v
	cat build/reports/path_fresh_tt_025C_1v80.txt build/reports/path_fresh_tt_125C_1v80.txt > reports/path.txt
	$(ZULU) flows/map.tcl
	$(ZULU) flows/disable.tcl $(CORNERS)
	cat $(foreach corner,$(CORNERS),build/reports/disable_$(corner).txt) > reports/disable.txt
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
