hackle-therm core: charge error in both swap states, vx residue and held-node charges over 16 cycles of the analog macro
.include spice/hackle_analog.sp
.csparam vddc={vdd}
.csparam vddlc={vddl}

* SUPPLIES
* Both supplies ramp up from zero in 0.5 us, so the run starts from a trivial operating point.
Vvdda vdda_dc 0 pwl(0 0 0.5u {vdd})
Rvdda vdda_dc vdda 0.5
Vvdd vdd_dc 0 pwl(0 0 0.5u {vddl})
Rvdd vdd_dc vdd 0.5

* TIME STEPS
* A 1 mV source on its own resistor places a breakpoint every 1 ns through power-up, where a 2 ns
* step across the resolving latches stops the run; no other node sees it.
Vpu_steps pu_steps 0 pulse(0 1m 0 1n 1n 1p 2.001n 300)
Rpu_steps pu_steps 0 1k

* CONTROL OUTPUTS
* The control's sequence with its bridges' 2 ns edges, 0.5 ns after each clock edge: release at
* 2.5 us, the phases held in phi1 until the falling edge at 15 us, reset in the cycle from 22.5 us,
* counted cycles from 23.5 us, and the swap at the start of the ninth, so that eight transfers fall
* in each state.
Vclk_hold clk_hold 0 pwl(0 0 2.5005u 0 2.5025u {vddl} 15.0005u {vddl} 15.0025u 0)
Vclk_run clk_a_o clk_hold pulse(0 {vddl} 15.5005u 2n 2n 498n 1u)
Vpd pd_o 0 pwl(0 {vddl} 2.5005u {vddl} 2.5025u 0)
Vrst rst_o 0 pwl(0 0 22.5005u 0 22.5025u {vddl} 23.5005u {vddl} 23.5025u 0)
Vswap swap_o 0 pwl(0 0 31.5005u 0 31.5025u {vddl})

* LOGIC DRIVERS, AS IN THE MACRO
Xbuf_clk clk_a clk_a_o vdd 0 sg13g2_buf_2
Xbuf_pd pd_l pd_o vdd 0 sg13g2_buf_1
Xbuf_swap swap_l swap_o vdd 0 sg13g2_buf_1
Xbuf_rst rst_l rst_o vdd 0 sg13g2_buf_1

* ANALOG MACRO
Xana vdda vdd 0 clk_a pd_l swap_l rst_l bs hackle_analog
Cbs bs 0 5f

.control
set num_threads=1
save v(xana.na) v(xana.nb) v(xana.rst_h) v(xana.swap_r) v(xana.vcm) v(bs)
+ v(xana.xcore.vx) v(xana.xcore.vo) v(xana.xcore.vxhi) v(xana.xcore.xzcd.tail)
* Steps of at most 10 ns: the logic edges set the step elsewhere (Design failures, "Record CPU:
* the clock pin buffer and a 10 ns step limit").
tran 2n 40.5u 0 10n

* TIMELINE
let half_analog = vddc / 2
let half_logic = vddlc / 2
set half_analog = "$&half_analog"
set half_logic = "$&half_logic"
meas tran t_reset when v(xana.rst_h)=$half_analog rise=1
let edge = 0.5e-6 + floor((t_reset - 0.5e-6) / 1e-6) * 1e-6

* SAMPLES
* phi1 has begun 25 ns after the rising clock edge, before phiq. End of phi1 is 3 ns before the
* falling clock edge, end of phi2 3 ns before the next rising edge. The seventeenth cycle closes
* the sixteenth transfer.
echo > core.txt
let k = 1
while k le 17
  let start = edge + k * 1e-6
  let phi1_end = start + 0.5e-6 - 3e-9
  let phi2_from = start + 0.5e-6 + 20e-9
  let phi2_end = start + 1e-6 - 3e-9
  let phi1_from = start + 25e-9
  set phi1_end = "$&phi1_end"
  set phi2_from = "$&phi2_from"
  set phi2_end = "$&phi2_end"
  set phi1_from = "$&phi1_from"
  meas tran na_now find v(xana.na) at=$phi1_end
  meas tran nb_now find v(xana.nb) at=$phi1_end
  meas tran swap_now find v(xana.swap_r) at=$phi1_end
  meas tran bs_now find v(bs) at=$phi1_end
  meas tran vo_start find v(xana.xcore.vo) at=$phi1_from
  meas tran vx_start find v(xana.xcore.vx) at=$phi1_from
  meas tran vo_held find v(xana.xcore.vo) at=$phi1_end
  meas tran vx_held find v(xana.xcore.vx) at=$phi1_end
  meas tran tail_held find v(xana.xcore.xzcd.tail) at=$phi1_end
  meas tran crossing when v(xana.xcore.vxhi)=$half_analog fall=1 td=$phi2_from
  set crossing = "$&crossing"
  meas tran tail_cross find v(xana.xcore.xzcd.tail) at=$crossing
  meas tran vx_end find v(xana.xcore.vx) at=$phi2_end
  meas tran vcm_end find v(xana.vcm) at=$phi2_end
  let swap = swap_now gt half_analog
  let bit = bs_now gt half_logic
  let high = na_now * (1 - swap) + nb_now * swap
  let low = nb_now * (1 - swap) + na_now * swap
  echo "cycle $&k $&swap $&bit $&high $&low $&vo_start $&vx_start $&vo_held $&vx_held $&vx_end $&vcm_end $&tail_held $&tail_cross" >> core.txt
  let k = k + 1
end
.endc
.end
