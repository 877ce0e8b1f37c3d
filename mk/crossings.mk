# CROSSINGS OF THE RANGES
# Each block's shortest bench once at every crossing, outside CI, without mismatch and on one core
# a bench (make -j N runs N benches side by side). The corners of one bench run in turn, because
# signoff empties a bench's run folder at each call.
CROSSINGS := benches/crossings.toml
CROSSING_BENCHES := bias startup frontend injection kickback zcd_trip powerdown core wakeup
CROSSING_RUNS := --corner ss_cold|--corner ff_hot --at vdd=3.0|--corner ss_bcs|--corner ff_wcs

build/crossings/%.txt: build/hackle_ctrl.vvp
	mkdir -p build/crossings
	runs='$(CROSSING_RUNS)'; IFS='|'; for run in $$runs; do \
	    IFS=' '; echo "== $$run"; $(SIGNOFF) sim -j 1 --samples 0 --out build/crossings/$* $(CROSSINGS) $* $$run || echo "== failed: $$run"; \
	done > $@.partial 2>&1
	mv $@.partial $@

# Every case runs, and the target fails at the end when any case failed.
crossings: $(foreach bench,$(CROSSING_BENCHES),build/crossings/$(bench).txt)
	cat $^
	@failed=$$(grep -H '^== failed: ' $^ | sed 's|^build/crossings/\(.*\)\.txt:== failed: |\1 |'); \
	if [ -n "$$failed" ]; then echo "crossing cases that failed:"; echo "$$failed"; exit 1; fi
