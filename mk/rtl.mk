IVERILOG ?= iverilog

build/hackle_ctrl.vvp: rtl/hackle_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/hackle_ctrl_tb.vvp: rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv

# Reset test and sequence checks of the control in Icarus, for signoff's logic row: the bench
# prints its counts and the row judges them, so a planted fault turns the row from pass to fail.
# With +figures the bench does not end in $$fatal on a failure, since signoff takes a fatal line
# for a run that gave no value. The command fails only when the bench stops before printing both
# counts.
logic-figures: build/hackle_ctrl_tb.vvp
	vvp -n build/hackle_ctrl_tb.vvp +figures > build/logic.log; cat build/logic.log; \
	grep -qx 'sequence_failures = [0-9][0-9]*' build/logic.log && \
	    grep -qx 'unknown_outputs = [0-9][0-9]*' build/logic.log

# The same bench on its own: it fails on any sequence failure or unknown output.
logic: logic-figures
	grep -qx 'sequence_failures = 0' build/logic.log && grep -qx 'unknown_outputs = 0' build/logic.log
