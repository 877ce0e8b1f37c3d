.include core.sp

.subckt hackle_analog VDDA VDD VSS clk_a pd_l swap_l rst_l bs

* LEVEL SHIFTERS
Xup_clk VDDA VDD VSS clk_a clk_h lshift_up
Xup_pd VDDA VDD VSS pd_l pd_h lshift_up
Xup_swap VDDA VDD VSS swap_l swap_h lshift_up
Xup_rst VDDA VDD VSS rst_l rst_h lshift_up
Xdown_bs VDDA VDD VSS bs_h bs lshift_down

* ANALOG
Xbias VDDA VSS pd_h vbp vbpc vcm izcd irc irf bias
Xfront VDDA VSS vbp vbpc pd_h swap_r na nb frontend ; swap_r leaves the core once phi2 has ended
Xphase VDDA VSS clk_h pd_h phi1 phi1e phi2 phiq preset zen phasegen
Xcore VDDA VSS na nb vcm izcd irc irf phi1 phi1e phi2 phiq preset zen rst_h swap_h bs_h swap_r core

* WIRE ESTIMATES
* Control nets run across the macro; 20 fF each is an estimate until layout.
Cw_pd pd_h VSS 20f
Cw_swap swap_h VSS 20f
Cw_rst rst_h VSS 20f
Cw_bs bs_h VSS 20f
.ends hackle_analog
