hackle-therm retime: swap_r and rst_r edges against phi2 and phi1e, through the up-shifters and phasegen
.include spice/lshift_up.sp
.include spice/phasegen.sp
.include spice/retime.sp
.csparam vddc={vdd}

* SUPPLIES
Vvdda vdda_dc 0 pwl(0 0 0.5u {vdd})
Rvdda vdda_dc vdda 0.5
Vvdd vdd_dc 0 pwl(0 0 0.5u {vddl})
Rvdd vdd_dc vdd 0.5

* CONTROL OUTPUTS
* Rising clock edges at 0.5 us + k us, with the 2 ns edges of the control's bridges. swap and rst
* leave the control 0.5 ns after the clock edge starts, the earliest they can.
Vclk clk_src 0 pulse(0 {vddl} 0.5u 2n 2n 498n 1u)
Rclk clk_src clk 200
Vpd pd_src 0 pwl(0 {vddl} 1.0u {vddl} 1.002u 0)
Rpd pd_src pd 200
Vswap swap_src 0 pwl(0 0 2.5005u 0 2.5025u {vddl} 4.5005u {vddl} 4.5025u 0)
Rswap swap_src swap 200
Vrst rst_src 0 pwl(0 0 1.5005u 0 1.5025u {vddl} 2.5005u {vddl} 2.5025u 0 3.5005u 0 3.5025u {vddl}
+ 4.5005u {vddl} 4.5025u 0)
Rrst rst_src rst 200

* SHIFTERS, PHASES AND LATCHES
Xup_clk vdda vdd 0 clk clk_h lshift_up
Xup_pd vdda vdd 0 pd pd_h lshift_up
Xup_swap vdda vdd 0 swap swap_h lshift_up
Xup_rst vdda vdd 0 rst rst_h lshift_up
Xphase vdda 0 clk_h pd_h phi1 phi1e phi2 phiq preset zen phasegen
Xretime vdda 0 phi1 phi2 swap_h rst_h swap_r rst_r retime
Cw_swap swap_h 0 20f
Cw_rst rst_h 0 20f

* CORE LOADS
* Gate estimates of the core's switches on each phase, and of the bus switches, chopper and
* steering on swap_r, the vo clamp and the quantizer's hold latch on rst_r.
XMl_phi1 0 phi1 0 0 sg13_hv_nmos w=4.2u l=0.45u as=1.4p ad=1.4p ps=9u pd=9u
XMl_phi1e 0 phi1e 0 0 sg13_hv_nmos w=2.5u l=0.45u as=0.85p ad=0.85p ps=6u pd=6u
XMl_phi2n 0 phi2 0 0 sg13_hv_nmos w=5.7u l=0.45u as=1.9p ad=1.9p ps=12u pd=12u
XMl_phi2p vdda phi2 vdda vdda sg13_hv_pmos w=1.8u l=0.4u as=0.6p ad=0.6p ps=4.3u pd=4.3u
XMl_swapn 0 swap_r 0 0 sg13_hv_nmos w=6u l=0.45u as=2p ad=2p ps=13u pd=13u
XMl_swapp vdda swap_r vdda vdda sg13_hv_pmos w=9.6u l=0.5u as=3.3p ad=3.3p ps=20u pd=20u
XMl_rstn 0 rst_r 0 0 sg13_hv_nmos w=0.9u l=0.45u as=0.3p ad=0.3p ps=2.5u pd=2.5u
XMl_rstp vdda rst_r vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.2p ad=0.2p ps=1.9u pd=1.9u

.control
set num_threads=1
save v(phi1e) v(phi2) v(swap_r) v(rst_r) v(swap_h) v(rst_h)
tran 0.1n 5.2u 0 0.5n

let low = 0.1 * vddc
let high = 0.9 * vddc
set low = "$&low"
set high = "$&high"

* EDGES
* Each output edge starts (10% of its swing) only after phi2 is below 10% of VDDA, and ends (90%)
* before phi2 rises through 10% again. rst_r must also end before phi1e starts, since the vo clamp
* conducts with both high.
meas tran swap_up_from when v(swap_r)=$low rise=1 td=2u
meas tran swap_up_to when v(swap_r)=$high rise=1 td=2u
meas tran swap_down_from when v(swap_r)=$high fall=1 td=3u
meas tran swap_down_to when v(swap_r)=$low fall=1 td=3u
meas tran rst_up1_from when v(rst_r)=$low rise=1 td=1u
meas tran rst_up1_to when v(rst_r)=$high rise=1 td=1u
meas tran rst_down1_from when v(rst_r)=$high fall=1 td=1u
meas tran rst_down1_to when v(rst_r)=$low fall=1 td=1u
meas tran rst_up2_from when v(rst_r)=$low rise=1 td=3u
meas tran rst_up2_to when v(rst_r)=$high rise=1 td=3u
meas tran rst_down2_from when v(rst_r)=$high fall=1 td=3u
meas tran rst_down2_to when v(rst_r)=$low fall=1 td=3u

let swap_margin = 1
let rst_margin = 1
let clamp_margin = 1
foreach name swap_up swap_down rst_up1 rst_down1 rst_up2 rst_down2
  let from = {$name}_from
  let to = {$name}_to
  let cycle_start = 0.5e-6 + floor((from - 0.5e-6) / 1e-6) * 1e-6
  set cycle_start = "$&cycle_start"
  set from = "$&from"
  meas tran phi2_low when v(phi2)=$low fall=1 td=$cycle_start
  meas tran phi2_back when v(phi2)=$low rise=1 td=$from
  meas tran phi1e_up when v(phi1e)=$low rise=1 td=$cycle_start
  let margin = min(from - phi2_low, phi2_back - to)
  echo "edge $name: from $&from to $&to, phi2 low at $&phi2_low, back at $&phi2_back, phi1e at $&phi1e_up"
  let {$name}_margin = margin
  let {$name}_clamp = phi1e_up - to
end
let swap_margin = min(swap_up_margin, swap_down_margin)
let rst_margin = min(min(rst_up1_margin, rst_down1_margin), min(rst_up2_margin, rst_down2_margin))
let clamp_margin = min(min(rst_up1_clamp, rst_down1_clamp), min(rst_up2_clamp, rst_down2_clamp))

let swap_margin_ns = 1e9 * swap_margin
let rst_margin_ns = 1e9 * rst_margin
let clamp_margin_ns = 1e9 * clamp_margin
echo "swap_margin_ns = $&swap_margin_ns"
echo "rst_margin_ns = $&rst_margin_ns"
echo "rst_clamp_margin_ns = $&clamp_margin_ns"
.endc
.end
