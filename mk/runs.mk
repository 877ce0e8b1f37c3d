# RECORD OF RUNS
# make runs RUN=ci DIRS="build/signoff/hackle_therm build/signoff/core" replaces the rows of run ci
# in doc/runs.csv with those of the run folders; CONFIG_NAME=hackle_therm names the configuration
# of signoff sim folders, which hold no report.json, and COMMIT=hash the commit that they ran at.
.PHONY: runs

runs:
	@test -n "$(RUN)" -a -n "$(DIRS)" || { echo 'usage: make runs RUN=name DIRS="FOLDER..."'; exit 1; }
	tclsh benches/runs.tcl $(if $(CONFIG_NAME),-config $(CONFIG_NAME)) $(if $(COMMIT),-commit $(COMMIT)) $(RUN) $(DIRS)
