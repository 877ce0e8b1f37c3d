.include core.sp

.subckt hackle_therm VDDA VDD VSS clk rst_n start osr1 osr0 busy done
+ result11 result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0 bs


* CLOCK PIN
* The control's clock input cell is the adc_bridge, as for its other inputs. A kit buffer here
* cost 34 time points on each clock edge for no node that the analog blocks see.
Cpin_clk clk VSS 2f ; about pin A of sg13g2_buf_1 (2.26 fF in the kit's typical Liberty); 2.26 fF stopped two CI records

* CONTROL
* hackle_ctrl runs in Icarus through d_cosim; the bridges stand for its own cells' pins.
.model to_logic adc_bridge(in_low={0.5*vddl} in_high={0.5*vddl})
* Bridge edges of 2 ns: with 1 ns the kit buffers behind them stop on "timestep too small".
.model from_logic dac_bridge(out_low=0 out_high={vddl} t_rise=2n t_fall=2n)
.model control d_cosim simulation="ivlng" sim_args=["$ROOT/build/hackle_ctrl.vvp"]
Ain [clk rst_n start osr1 osr0 bs] [clk_d rst_n_d start_d osr1_d osr0_d bs_d] to_logic
Actrl [clk_d rst_n_d start_d osr1_d osr0_d bs_d]
+ [clk_a_d pd_d swap_d rst_d busy_d done_d
+  r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d] control
Aout [clk_a_d pd_d swap_d rst_d busy_d done_d
+     r11_d r10_d r9_d r8_d r7_d r6_d r5_d r4_d r3_d r2_d r1_d r0_d]
+    [clk_a_o pd_o swap_o rst_o busy done
+     result11 result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0] from_logic

* LOGIC DRIVERS TO THE SHIFTERS
Xbuf_clk clk_a clk_a_o VDD VSS sg13g2_buf_2 ; stronger for the clock edge into the shifter
Xbuf_pd pd_l pd_o VDD VSS sg13g2_buf_1 ; static in a cycle, smallest buffer
Xbuf_swap swap_l swap_o VDD VSS sg13g2_buf_1 ; static in a cycle, smallest buffer
Xbuf_rst rst_l rst_o VDD VSS sg13g2_buf_1 ; static in a cycle, smallest buffer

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
.ends hackle_therm
