IVERILOG ?= iverilog

build/hackle_ctrl.vvp: rtl/hackle_ctrl.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ $<

build/hackle_ctrl_tb.vvp: rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv
	mkdir -p build
	$(IVERILOG) -g2012 -o $@ rtl/hackle_ctrl.sv rtl/hackle_ctrl_tb.sv

# Reset test and sequence checks of the control in Icarus
logic: build/hackle_ctrl_tb.vvp
	vvp -n build/hackle_ctrl_tb.vvp
