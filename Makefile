ZULU := bin/zulu-drift
SIGNOFF_CONFIG := signoff/zulu-drift.toml

.PHONY: library check tests clean

# Main job: every built cell and corner on refined grids, with reports.
library:
	$(ZULU) flows/library.tcl
	$(ZULU) flows/path.tcl
	$(ZULU) flows/map.tcl
	signoff run $(SIGNOFF_CONFIG)
	tclsh flows/signoff_report.tcl build/signoff/zulu-drift/report.json reports/signoff.md "make library"

# CI: the fixed sample on committed grids, the tests, own checks and sign-off.
check:
	sh flows/check.sh

tests:
	tclsh tests/all.tcl

clean:
	rm -rf build
