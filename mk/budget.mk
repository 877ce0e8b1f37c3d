# TEMPERATURE ERROR BUDGET
# The front end at three temperatures and core_alone at each corner, outside CI, one core a bench
# (make -j 4 runs them side by side), then the note. core_alone runs one corner a call, because
# signoff empties a bench's run folder at each call.
BUDGET_CORNERS := tt ss_cold ff_hot
budget_empty :=
budget_comma := ,
budget_corner_list := $(subst $(budget_empty) $(budget_empty),$(budget_comma),$(BUDGET_CORNERS))

.PHONY: budget

build/budget/frontend.log: benches/frontend.sp spice/frontend.sp spice/bias.sp signoff/hackle_therm.toml
	mkdir -p build/budget
	$(SIGNOFF) sim -j 1 --samples 0 --out build/budget/frontend $(CONFIG) frontend \
	    --corner $(budget_corner_list) --at temp=-40,25,125 > $@.partial 2>&1 || { cat $@.partial; exit 1; }
	mv $@.partial $@

build/budget/core_%.log: benches/core_alone.sp $(wildcard spice/*.sp) signoff/hackle_therm.toml
	mkdir -p build/budget
	$(SIGNOFF) sim -j 1 --out build/budget/core_$* $(CONFIG) core_alone --corner $* > $@.partial 2>&1 || \
	    { cat $@.partial; exit 1; }
	mv $@.partial $@

budget: build/budget/frontend.log $(foreach corner,$(BUDGET_CORNERS),build/budget/core_$(corner).log)
	tclsh benches/budget.tcl build/budget/frontend $(foreach corner,$(BUDGET_CORNERS),build/budget/core_$(corner))
