# RECORDS AT THE SUPPLY ENDS
# The conversion bench at the other supply end of each corner, outside CI, one bench a job
# (make -j 4 runs them side by side; each bench runs its quiet and rippled records on two cores).
# A record that finishes at one point only by its trajectory will not survive the extracted core,
# so each must finish here too.
RECORD_POINTS := tt_3v0 tt_3v6 ss_cold_3v6 ff_hot_3v0
record_corner = $(word 1,$(subst _3v, ,$(1)))
record_vdd = 3.$(lastword $(subst _3v, ,$(1)))

# signoff sim exits non-zero whenever a row of the bench is not met, and the model's row never is
# yet, so its status does not say whether the record finished. A point is done when the bench
# printed the quiet record's error_lsb and the rippled record's shift; its log is kept either way.
build/records/%.txt: build/hackle_ctrl.vvp
	mkdir -p build/records
	-$(SIGNOFF) sim -j 1 --out build/records/$* $(CONFIG) conversion \
	    --corner $(call record_corner,$*) --at vdd=$(call record_vdd,$*) > $@.partial 2>&1
	cat $@.partial
	grep -q '^error_lsb = ' build/records/$*/spec/conversion/*/command.log && \
	    grep -q '^shift_100mv_lsb = ' build/records/$*/spec/conversion/*/command.log
	mv $@.partial $@

records: $(foreach point,$(RECORD_POINTS),build/records/$(point).txt)
	cat $^

# RIPPLE OF 200 MV
# The stretch row's record, outside CI: the conversion bench with the quiet and the 200 mV record
# at the three corners, one corner a job.
RIPPLE200_CORNERS := tt ss_cold ff_hot

# As with the records above, the corner is done when the bench printed the 200 mV shift.
build/ripple200/%.txt: build/hackle_ctrl.vvp
	mkdir -p build/ripple200
	-$(SIGNOFF) sim -j 1 -D conversion_records="quiet ripple200" --out build/ripple200/$* $(CONFIG) \
	    conversion --corner $* > $@.partial 2>&1
	cat $@.partial
	grep -q '^shift_200mv_lsb = ' build/ripple200/$*/spec/conversion/*/command.log
	mv $@.partial $@

ripple200: $(foreach corner,$(RIPPLE200_CORNERS),build/ripple200/$(corner).txt)
	cat $^
