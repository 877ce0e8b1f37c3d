SIGNOFF ?= signoff
CONFIG := signoff/hackle_therm.toml
CORNER ?= tt

.PHONY: all convert test unit signoff clean logic

all: convert

include mk/rtl.mk

# One conversion at a corner, printing the count, the predicted mean and the error
convert: build/hackle_ctrl.vvp
	$(SIGNOFF) sim $(CONFIG) conversion --corner $(CORNER)

unit:
	tclsh tests/all.tcl

signoff: build/hackle_ctrl.vvp
	$(SIGNOFF) run $(CONFIG)

# CI's check
test: unit signoff

clean:
	rm -rf build
