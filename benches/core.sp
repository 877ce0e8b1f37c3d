hackle-therm core: charge error in both swap states, vx residue and held-node charges over 16 cycles of the whole macro
.include spice/hackle_therm.sp
.include benches/include/macro.sp
.csparam vddc={vdd}
.csparam vddlc={vddl}

.control
set num_threads=1
save v(xtop.na) v(xtop.nb) v(xtop.rst_h) v(xtop.swap_r) v(xtop.vcm) v(bs)
+ v(xtop.xcore.vx) v(xtop.xcore.vo) v(xtop.xcore.vxhi) v(xtop.xcore.xzcd.tail)

* The control swaps at the middle of its 256 counted cycles, so the run goes on to eight transfers
* past the swap. A deck that drove the analog blocks from bench sources in place of the control, to
* swap after eight cycles, stopped in the front end's npn13G2 within three cycles of the first
* phase in five of five runs, where this one finishes (Design failures, "Core bench on bench
* sources").
* Steps of at most 10 ns: the logic edges set the step elsewhere (Design failures, "Record CPU:
* the clock pin buffer and a 10 ns step limit").
tran 2n 161u 0 10n

* TIMELINE
let half_analog = vddc / 2
let half_logic = vddlc / 2
set half_analog = "$&half_analog"
set half_logic = "$&half_logic"
meas tran t_swap when v(xtop.swap_r)=$half_analog rise=1
let edge = 0.5e-6 + floor((t_swap - 0.5e-6) / 1e-6) * 1e-6 - 9e-6

* SAMPLES
* The swap reaches swap_r in the phi1 that starts at edge + 9 us, so cycles 1 to 8 are in the low
* state and 9 to 17 in the high one. phi1 has begun 25 ns after the rising clock edge, before
* phiq. End of phi1 is 3 ns before the falling clock edge, end of phi2 3 ns before the next rising
* edge. The seventeenth cycle closes the sixteenth transfer.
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
  meas tran na_now find v(xtop.na) at=$phi1_end
  meas tran nb_now find v(xtop.nb) at=$phi1_end
  meas tran swap_now find v(xtop.swap_r) at=$phi1_end
  meas tran bs_now find v(bs) at=$phi1_end
  meas tran vo_start find v(xtop.xcore.vo) at=$phi1_from
  meas tran vx_start find v(xtop.xcore.vx) at=$phi1_from
  meas tran vo_held find v(xtop.xcore.vo) at=$phi1_end
  meas tran vx_held find v(xtop.xcore.vx) at=$phi1_end
  meas tran tail_held find v(xtop.xcore.xzcd.tail) at=$phi1_end
  meas tran crossing when v(xtop.xcore.vxhi)=$half_analog fall=1 td=$phi2_from
  set crossing = "$&crossing"
  meas tran tail_cross find v(xtop.xcore.xzcd.tail) at=$crossing
  meas tran vx_end find v(xtop.xcore.vx) at=$phi2_end
  meas tran vcm_end find v(xtop.vcm) at=$phi2_end
  let swap = swap_now gt half_analog
  let bit = bs_now gt half_logic
  let high = na_now * (1 - swap) + nb_now * swap
  let low = nb_now * (1 - swap) + na_now * swap
  echo "cycle $&k $&swap $&bit $&high $&low $&vo_start $&vx_start $&vo_held $&vx_held $&vx_end $&vcm_end $&tail_held $&tail_cross" >> core.txt
  let k = k + 1
end
.endc
.end
