SIGNOFF ?= signoff
CONFIG := signoff/hackle_therm.toml
CORNER ?= tt

.PHONY: all convert test unit signoff clean logic logic-figures crossings records ripple200

all: convert

include mk/rtl.mk
include mk/crossings.mk
include mk/records.mk
include mk/budget.mk
include mk/runs.mk

# One conversion at a corner, printing the count, the predicted mean and the error
convert: build/hackle_ctrl.vvp
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

unit:
	tclsh tests/all.tcl

# Both configurations run side by side on their own share of the cores, since each is held up by
# its three 256-cycle conversions, and the first failure is reported at the end. The core's
# configuration runs at nice 5, as the macro's rippled records (61 to 76 CPU-minutes each in runs ci
# and ci2) are the longest processes and set CI's wall time; the core's three quiet records fill the cores
# that they leave.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORE_JOBS ?= 3
MACRO_JOBS ?= 5

signoff: build/hackle_ctrl.vvp
	@test "$(CONFIGS)" = "signoff/core.toml signoff/hackle_therm.toml" || \
	    { echo "signoff/ holds a configuration that make signoff does not run: $(CONFIGS)"; exit 1; }
	mkdir -p build
	nice -n 5 $(SIGNOFF) run -j $(CORE_JOBS) signoff/core.toml > build/core.signoff.log 2>&1 & core=$$!; \
	$(SIGNOFF) run -j $(MACRO_JOBS) signoff/hackle_therm.toml; macro=$$?; \
	wait $$core; core_status=$$?; cat build/core.signoff.log; \
	test $$macro -eq 0 -a $$core_status -eq 0

# CI's check
test: unit signoff

clean:
	rm -rf build
