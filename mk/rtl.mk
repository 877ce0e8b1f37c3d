IVERILOG ?= iverilog

build/hackle_ctrl.vvp: rtl/hackle_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/hackle_ctrl_tb.vvp: rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv

# Reset test and sequence checks of the control in Icarus. The bench ends in $$fatal on a failure,
# and a log without both counts at zero fails too, so that a bench that stops early cannot pass.
logic: build/hackle_ctrl_tb.vvp
	vvp -n build/hackle_ctrl_tb.vvp > build/logic.log; status=$$?; cat build/logic.log; \
	test $$status -eq 0 && grep -qx 'sequence_failures = 0' build/logic.log && \
	    grep -qx 'unknown_outputs = 0' build/logic.log

# The same bench for signoff's logic row: it prints the counts and exits 0 whenever both were
# printed, so that the row, not the command, judges a failure (a planted fault must turn the row
# from pass to fail). A bench that stops before printing both counts still fails.
logic-figures: build/hackle_ctrl_tb.vvp
	vvp -n build/hackle_ctrl_tb.vvp > build/logic.log; cat build/logic.log; \
	grep -qx 'sequence_failures = [0-9][0-9]*' build/logic.log && \
	    grep -qx 'unknown_outputs = [0-9][0-9]*' build/logic.log
