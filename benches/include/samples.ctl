* TIMELINE
* The reset cycle starts at the clock edge just before rst_h rises; counted cycles follow it.
let half_analog = vddc / 2
let half_logic = vddlc / 2
set half_analog = "$&half_analog"
set half_logic = "$&half_logic"
meas tran t_reset when v(xtop.rst_h)=$half_analog rise=1
meas tran t_release when v(xtop.pd_h)=$half_analog fall=1
meas tran t_done when v(done)=$half_logic rise=1
let edge = 0.5e-6 + floor((t_reset - 0.5e-6) / 1e-6) * 1e-6

* SAMPLES
* Front-end nodes and the bitstream are read 3 ns before each falling clock edge, at the end of phi1.
let k = 0
while k le cycles
  let at_time = edge + k * 1e-6 + 0.5e-6 - 3e-9
  set at_time = "$&at_time"
  meas tran na_now find v(xtop.na) at=$at_time
  meas tran nb_now find v(xtop.nb) at=$at_time
  meas tran swap_now find v(xtop.swap_h) at=$at_time
  meas tran bs_now find v(bs) at=$at_time
  let swap = swap_now gt half_analog
  let bit = bs_now gt half_logic
  let high = na_now * (1 - swap) + nb_now * swap
  let low = nb_now * (1 - swap) + na_now * swap
  echo "cycle $record $&k $&swap $&high $&low $&bit" >> samples.txt
  let k = k + 1
end

* FINAL STATE AND RESULT
let end_time = edge + (cycles + 1) * 1e-6 - 3e-9
set end_time = "$&end_time"
meas tran vo_end find v(xtop.xcore.vo) at=$end_time
meas tran vcm_end find v(xtop.vcm) at=$end_time
echo "final $record $&vo_end $&vcm_end" >> samples.txt
let read_time = t_done + 100e-9
set read_time = "$&read_time"
let result = 0
let weight = 1
let bit_index = 0
while bit_index lt 12
  set bit_node = "result$&bit_index"
  meas tran bit_level find v($bit_node) at=$read_time
  let result = result + weight * (bit_level gt half_logic)
  let weight = weight * 2
  let bit_index = bit_index + 1
end
let count = result * cycles / 4096
echo "count $record $&cycles $&count" >> samples.txt

* VDDA CHARGE
let wake_to = edge + 1e-6
let count_to = edge + (cycles + 1) * 1e-6
set wake_from = "$&t_release"
set wake_to = "$&wake_to"
set count_to = "$&count_to"
meas tran charge_wake integ i(vvdda) from=$wake_from to=$wake_to
meas tran charge_cycles integ i(vvdda) from=$wake_to to=$count_to
let charge_wake = -charge_wake
let charge_cycles = -charge_cycles
echo "charge $record $&charge_wake $&charge_cycles" >> samples.txt

* VDDA RIPPLE
let supply_from = edge + 10e-6
let supply_to = edge + 20e-6
set supply_from = "$&supply_from"
set supply_to = "$&supply_to"
meas tran vdda_high max v(vdda) from=$supply_from to=$supply_to
meas tran vdda_low min v(vdda) from=$supply_from to=$supply_to
echo "supply $record $&vdda_high $&vdda_low" >> samples.txt
