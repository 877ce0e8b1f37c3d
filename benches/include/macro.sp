* SUPPLIES
* Both supplies ramp up from zero in 0.5 us, so the run starts from a trivial operating point.
* VDDA carries an optional square ripple, locked to the clock: its edges lie 5 ns after each falling
* clock edge, the edge that ends phi1 and samples the front end.
.param ripple_pp=0 start_at=2.2u
* The ripple is a 100 ns square of pp with 1 ns edges, from 0 V up, and VDDA's DC sits pp/2 below
* vdd, so that VDDA alternates between vdd + pp/2 and vdd - pp/2 from 1.005 us on, and the operating
* point at 0 s sees no negative VDDA (a pulse from -pp/2 failed it). A repeating PWL made the same
* wave, but three of its runs stopped at 247 to 258 us, each at a repeat point with a 1.25e-20 s step.
Vvdda vdda_dc vdda_ripple pwl(0 0 0.5u {vdd - ripple_pp/2})
* With no ripple the source is a plain 0 V: a pulse of zero height would still put a breakpoint on
* each of its 5 ns-spaced edges for the whole run.
.if (ripple_pp == 0)
Vripple vdda_ripple 0 0
.else
Vripple vdda_ripple 0 pulse(0 {ripple_pp} 1.005u 1n 1n 49n 100n)
.endif
Rvdda vdda_dc vdda 0.5
Vvdd vdd_dc 0 pwl(0 0 0.5u {vddl})
Rvdd vdd_dc vdd 0.5

* TIME STEPS
* Power-up: while both supplies rise, every logic stage passes its threshold within a few ns of the
* others, and a 2 ns step that spans them stops the run (tt, 0.158 us). This 1 mV source on its own
* resistor places a breakpoint every 1 ns from 0 to 0.6 us (300 triangles of 1 ns edges), and no
* other node sees it.
Vpu_steps pu_steps 0 pulse(0 1m 0 1n 1n 1p 2.001n 300)
Rpu_steps pu_steps 0 1k

* CLOCK AND CONTROL INPUTS
* Rising clock edges at 0.5 us + k us, falling edges at whole microseconds.
Vclk clk_src 0 pulse(0 {vddl} 0.5u 1n 1n 499n 1u)
Rclk clk_src clk 200
Vrst rst_src 0 pwl(0 0 1u 0 1.001u {vddl})
Rrst rst_src rst_n 200
Vstart start_src 0 pulse(0 {vddl} {start_at} 1n 1n 1u 1)
Rstart start_src start 200
Vosr1 osr1_src 0 {vddl}
Rosr1 osr1_src osr1 200
Vosr0 osr0_src 0 0
Rosr0 osr0_src osr0 200

* MACRO
Xtop vdda vdd 0 clk rst_n start osr1 osr0 busy done
+ result11 result10 result9 result8 result7 result6 result5 result4 result3 result2 result1 result0 bs
+ hackle_therm

* OUTPUT LOADS
Cbusy busy 0 5f
Cdone done 0 5f
Cbs bs 0 5f
Cr11 result11 0 5f
Cr10 result10 0 5f
Cr9 result9 0 5f
Cr8 result8 0 5f
Cr7 result7 0 5f
Cr6 result6 0 5f
Cr5 result5 0 5f
Cr4 result4 0 5f
Cr3 result3 0 5f
Cr2 result2 0 5f
Cr1 result1 0 5f
Cr0 result0 0 5f
