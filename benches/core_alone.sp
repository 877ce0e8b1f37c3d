core alone: charge error per cycle and vx residue at -40, 25 and 125 C
.include spice/core.sp
.param kelvin=298.15
.csparam vddc={vdd}

* SUPPLY
* VDDA and every bench source ramp up from zero, so the run starts from a trivial operating point.
* VDDA has no series resistance: with 0.5 Ohm the run stopped at -40 C on a ramp-logic edge.
Vdd vdda 0 pwl(0 0 0.5u {vdd})

* FRONT END
* The diode nodes sit at the front end's levels, na at 31 uA and nb at 1 uA until the swap and the
* other way round after it, each through the diode's own resistance, which swaps with its current,
* and the front end's decoupling. VBE follows the usual bandgap form (VG0 1.17 V, 0.75 V at 25 C,
* eta 3) and dVBE is 1.02 kT/q ln 31. The currents follow the swap that the core hands to the front
* end, over the middle of its swing.
.param vbe_high={1.17 - (1.17 - 0.75) * kelvin / 298.15 - 3 * 8.617e-5 * kelvin * ln(kelvin / 298.15)}
.param dvbe={1.02 * 8.617e-5 * kelvin * ln(31)}
Bswapped swapped 0 v=min(max((v(swap_front) - {0.3 * vdd}) / {0.4 * vdd}, 0), 1)
Vramp ramp 0 pwl(0 0 0.5u 1)
Bna_src na_src 0 v=v(ramp) * ({vbe_high} - {dvbe} * v(swapped))
Bna na_src na i=(v(na_src) - v(na)) / (830 + 25170 * v(swapped))  ; VT / 31 uA, then VT / 1 uA
XCna na 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Cwna na 0 30f  ; wire estimate
Bnb_src nb_src 0 v=v(ramp) * ({vbe_high} - {dvbe} + {dvbe} * v(swapped))
Bnb nb_src nb i=(v(nb_src) - v(nb)) / (26e3 - 25170 * v(swapped))  ; VT / 1 uA, then VT / 31 uA
XCnb nb 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Cwnb nb 0 30f  ; wire estimate

* BIAS
* izcd and irc come from the beta multiplier, PTAT here; the fine current is temperature-flat.
Vcm vcm_src 0 pwl(0 0 0.5u 1.0)
XRcm vcm_src vcm 0 rppd w=0.5e-6 l=60e-6  ; about 30 kOhm, the follower's output resistance
XCcm vcm 0 cap_cmim w=18e-6 l=18e-6  ; the bias block's vcm capacitor
Izcd izcd 0 pwl(0 0 0.5u {1u * kelvin / 298.15})
Irc irc 0 pwl(0 0 0.5u {1u * kelvin / 298.15})
Irf vdda irf pwl(0 0 0.5u 100n)
Cwizcd izcd 0 20f  ; wire estimate
Cwirc irc 0 20f  ; wire estimate
Cwirf irf 0 20f  ; wire estimate

* PHASES AND CONTROL
* The bench clock rises at whole microseconds and drives phasegen through an up-shifter, as in the
* macro, so the phases keep the corner's own timing. rst_h and swap_h come through up-shifters of
* their own from edges 2 ns after the clock's, as the control's outputs reach their shifters in the
* macro. The second cycle resets the integrator, and swap rises with the clock edge that starts
* cycle 5.
Vvdd vdd 0 pwl(0 0 0.5u {vddl})
Vclk clk_l 0 pulse(0 {vddl} 0 0.2n 0.2n 499.8n 1u)
Vrst rst_l 0 pwl(0 0 0.5u {vddl} 2.002u {vddl} 2.0022u 0)
Vswap swap_l 0 pwl(0 0 5.002u 0 5.0022u {vddl})
Vpd pd_h 0 0
Xup_clk vdda vdd 0 clk_l clk_h lshift_up
Xup_rst vdda vdd 0 rst_l rst_h lshift_up
Xup_swap vdda vdd 0 swap_l swap_h lshift_up
Xphase vdda 0 clk_h pd_h phi1 phi1e phi2 phiq preset zen phasegen
Cwswap swap_h 0 20f  ; wire estimate
Cwrst rst_h 0 20f  ; wire estimate
Cwbs bs_h 0 22f  ; wire estimate and the down-shifter's input

* CORE
Xcore vdda 0 na nb vcm izcd irc irf phi1 phi1e phi2 phiq preset zen rst_h swap_h bs_h swap_r core
Vswap_front swap_front swap_r 0

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(na) v(nb) v(vcm) v(bs_h) v(phi2) v(xcore.vx) v(xcore.vo) v(xcore.vxhi) v(xcore.xramp.slow)
save v(xcore.xramp.up) v(xcore.xramp.gf) v(xcore.xramp.hs) v(xcore.xramp.sbias) v(preset)

* ONE RUN AT EACH TEMPERATURE
* The state vo - vx is read 3 ns before the clock falls, with vx still held, and vx and vcm 1 ns
* before phi2 starts to fall, since its edge pulls vx down by tens of mV within a nanosecond. The
* error of counted cycle k, 2 to 7, is taken from states k and k + 1. A step limit of 2 ns lets the
* ramp's crossing latch flip on a long step, and with 1 ns the runs stopped at the zcd's coarse
* crossing or on the phi2 edge at every corner, so the limit is 0.5 ns at reltol 1e-4 with KLU.
* A cycle is finished when the slow segment has stopped on the zcd's second trip before phi2 falls,
* that is with vxhi and the fall latch both high.
* Cycles 2 and 3 run with swap low and 5 to 7 with swap high. The swap step is the error of cycle 4
* less that of the low half.
* The overshoot is the peak of vx over vcm in phi2, and vx at the zcd's coarse decision is the part
* of it that the zcd's delay makes.
set unfinished_kept = 0
foreach celsius -40 25 125
  let kelvin_now = $celsius + 273.15
  set kelvin_now = "$&kelvin_now"
  alterparam kelvin=$kelvin_now
  reset
  option temp=$celsius
  tran 0.25n 8.6u 0 0.5n
  let half = vddc / 2
  let near_high = 0.9 * vddc
  let very_high = 0.99 * vddc
  let offset = v(xcore.vx) - v(vcm)

  let low_sum = 0
  let high_sum = 0
  let step_error = 0
  let low_residue = 0
  let high_residue = 0
  let ones = 0
  let one_residue = 0
  let zero_residue = 0
  let overshoot_max = 0
  let decision_max = 0
  let margin_min = 1
  let slow_max = 0
  let unfinished = $unfinished_kept
  let k = 2
  while k le 7
    let held_from = k * 1e-6 + 497e-9
    let held_to = held_from + 1e-6
    let window_from = k * 1e-6 + 500e-9
    let window_to = window_from + 600e-9
    set held_from = "$&held_from"
    set held_to = "$&held_to"
    set window_from = "$&window_from"
    set window_to = "$&window_to"
    meas tran vo_a find v(xcore.vo) at=$held_from
    meas tran vx_a find v(xcore.vx) at=$held_from
    meas tran vo_b find v(xcore.vo) at=$held_to
    meas tran vx_b find v(xcore.vx) at=$held_to
    meas tran na_level find v(na) at=$held_from
    meas tran nb_level find v(nb) at=$held_from
    meas tran bit_level find v(bs_h) at=$held_from
    meas tran phi2_start when v(phi2)=half rise=1 from=$window_from to=$window_to
    meas tran phi2_end when v(phi2)=near_high fall=1 from=$window_from to=$window_to
    set phi2_start = "$&phi2_start"
    set phi2_end = "$&phi2_end"
    meas tran phi2_edge when v(phi2)=very_high fall=1 from=$window_from to=$window_to
    let settled = phi2_edge - 1e-9
    set settled = "$&settled"
    meas tran vx_end find v(xcore.vx) at=$settled
    meas tran vcm_end find v(vcm) at=$settled
    meas tran vxhi_end find v(xcore.vxhi) at=$phi2_end
    meas tran latch_end find v(xcore.xramp.slow) at=$phi2_end
    meas tran overshoot max offset from=$phi2_start to=$phi2_end
    meas tran coarse_out when v(xcore.vxhi)=half rise=1 from=$phi2_start to=$phi2_end
    meas tran decision find offset at=coarse_out
    let fine_end = phi2_end
    let slow_end = phi2_end
    set coarse_out = "$&coarse_out"
    meas tran fine_end when v(xcore.vxhi)=half fall=1 from=$coarse_out to=$phi2_end
    set fine_end = "$&fine_end"
    meas tran slow_end when v(xcore.vxhi)=half rise=1 from=$fine_end to=$phi2_end
    let high = max(na_level, nb_level)
    let low = min(na_level, nb_level)
    let bit = bit_level gt half
    let ideal = bit * 40e-15 * high - (1 - bit) * 6 * 40e-15 * (high - low)
    let error = 80e-15 * ((vo_b - vx_b) - (vo_a - vx_a)) - ideal
    let residue = vx_end - vcm_end
    let margin = phi2_end - slow_end
    let slow = slow_end - fine_end
    let finished = (vxhi_end gt half) * (latch_end gt half)
    let residue_mv = 1e3 * residue
    let overshoot_mv = 1e3 * overshoot
    let decision_mv = 1e3 * decision
    let margin_ns = 1e9 * margin
    let slow_ns = 1e9 * slow
    echo "cycle $&k bit $&bit error $&error C residue $&residue_mv mV overshoot $&overshoot_mv mV, $&decision_mv mV of it at the coarse decision, slow segment $&slow_ns ns, ends $&margin_ns ns before phi2 ends, finished $&finished"
    if k lt 4
      let low_sum = low_sum + error
      let low_residue = low_residue + residue
    end
    if k = 4
      let step_error = error
    end
    if k gt 4
      let high_sum = high_sum + error
      let high_residue = high_residue + residue
    end
    let ones = ones + bit
    let one_residue = one_residue + bit * residue
    let zero_residue = zero_residue + (1 - bit) * residue
    let overshoot_max = max(overshoot_max, overshoot)
    let decision_max = max(decision_max, decision)
    let margin_min = min(margin_min, margin)
    let slow_max = max(slow_max, slow)
    let unfinished = unfinished + 1 - finished
    let k = k + 1
  end

  let low_half = 1e15 * low_sum / 2
  let high_half = 1e15 * high_sum / 3
  let chopped = (low_half + high_half) / 2
  let step = 1e15 * step_error - low_half
  let residue_mv = 1e3 * (low_residue / 2 + high_residue / 3) / 2
  let residue_ones = 1e3 * one_residue / max(ones, 1)
  let residue_zeros = 1e3 * zero_residue / max(6 - ones, 1)
  let overshoot_mv = 1e3 * overshoot_max
  let decision_mv = 1e3 * decision_max
  let margin_ns = 1e9 * margin_min
  let slow_ns = 1e9 * slow_max
  echo "at $celsius C: $&ones ones in 6 cycles, low half $&low_half fC, high half $&high_half fC, swap step $&step fC"
  echo "at $celsius C: residue after a one $&residue_ones mV, after a zero $&residue_zeros mV"
  set unfinished_kept = "$&unfinished"
  if $celsius = -40
    set error_cold = "$&chopped"
    set residue_cold = "$&residue_mv"
    set step_cold = "$&step"
    set overshoot_cold = "$&overshoot_mv"
    set decision_cold = "$&decision_mv"
    set margin_cold = "$&margin_ns"
    set slow_cold = "$&slow_ns"
  end
  if $celsius = 25
    set error_room = "$&chopped"
    set residue_room = "$&residue_mv"
    set step_room = "$&step"
    set overshoot_room = "$&overshoot_mv"
    set decision_room = "$&decision_mv"
    set margin_room = "$&margin_ns"
    set slow_room = "$&slow_ns"
  end
  if $celsius = 125
    set error_hot = "$&chopped"
    set residue_hot = "$&residue_mv"
    set step_hot = "$&step"
    set overshoot_hot = "$&overshoot_mv"
    set decision_hot = "$&decision_mv"
    set margin_hot = "$&margin_ns"
    set slow_hot = "$&slow_ns"
  end
end

* FIGURES
* The charge error and the residue are the means of the two swap halves, as the count sees them.
let drift_cold = $error_cold - $error_room
let drift_hot = $error_hot - $error_room
let residue_drift_cold = $residue_cold - $residue_room
let residue_drift_hot = $residue_hot - $residue_room
let residue_worst = $residue_room
if abs($residue_cold) > abs(residue_worst)
  let residue_worst = $residue_cold
end
if abs($residue_hot) > abs(residue_worst)
  let residue_worst = $residue_hot
end
echo "unfinished_cycles = $unfinished_kept"
echo "charge_error_cold_fc = $error_cold"
echo "charge_error_room_fc = $error_room"
echo "charge_error_hot_fc = $error_hot"
echo "charge_drift_cold_fc = $&drift_cold"
echo "charge_drift_hot_fc = $&drift_hot"
echo "swap_step_cold_fc = $step_cold"
echo "swap_step_room_fc = $step_room"
echo "swap_step_hot_fc = $step_hot"
echo "vx_residue_cold_mv = $residue_cold"
echo "vx_residue_room_mv = $residue_room"
echo "vx_residue_hot_mv = $residue_hot"
echo "vx_residue_worst_mv = $&residue_worst"
echo "vx_residue_drift_cold_mv = $&residue_drift_cold"
echo "vx_residue_drift_hot_mv = $&residue_drift_hot"
echo "coarse_overshoot_cold_mv = $overshoot_cold"
echo "coarse_overshoot_room_mv = $overshoot_room"
echo "coarse_overshoot_hot_mv = $overshoot_hot"
echo "coarse_decision_cold_mv = $decision_cold"
echo "coarse_decision_room_mv = $decision_room"
echo "coarse_decision_hot_mv = $decision_hot"
echo "slow_segment_cold_ns = $slow_cold"
echo "slow_segment_room_ns = $slow_room"
echo "slow_segment_hot_ns = $slow_hot"
echo "fine_margin_cold_ns = $margin_cold"
echo "fine_margin_room_ns = $margin_room"
echo "fine_margin_hot_ns = $margin_hot"
.endc
.end
