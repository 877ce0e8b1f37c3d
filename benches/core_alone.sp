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
* eta 3) and dVBE is 1.02 kT/q ln 31. The swap rises 3 ns after the clock edge that starts cycle 5.
.param vbe_high={1.17 - (1.17 - 0.75) * kelvin / 298.15 - 3 * 8.617e-5 * kelvin * ln(kelvin / 298.15)}
.param dvbe={1.02 * 8.617e-5 * kelvin * ln(31)}
Vna na_src 0 pwl(0 0 0.5u {vbe_high} 5.003u {vbe_high} 5.005u {vbe_high - dvbe})
Bna na_src na i=(v(na_src) - v(na)) / (time < 5.003e-6 ? 830 : 26e3)  ; VT / 31 uA, then VT / 1 uA
XCna na 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Cwna na 0 30f  ; wire estimate
Vnb nb_src 0 pwl(0 0 0.5u {vbe_high - dvbe} 5.003u {vbe_high - dvbe} 5.005u {vbe_high})
Bnb nb_src nb i=(v(nb_src) - v(nb)) / (time < 5.003e-6 ? 26e3 : 830)  ; VT / 1 uA, then VT / 31 uA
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

* PHASES
* Cycles start at whole microseconds, where the clock rises. Each phase comes through an inverter
* with phasegen's output sizes, timed as phasegen gives them at tt. The preset runs from the end of
* phi1e to the start of phi2.
Vphi1_n phi1_n 0 pulse({vdd} 0 11.7n 0.5n 0.5n 498.5n 1u)
Vphi1e_n phi1e_n 0 pulse({vdd} 0 12n 0.5n 0.5n 488.5n 1u)
Vphiq_n phiq_n 0 pulse({vdd} 0 53.5n 0.5n 0.5n 85.6n 1u)
Vzen_n zen_n 0 pulse(0 {vdd} 0.7n 0.5n 0.5n 139.4n 1u)
Vphi2_n phi2_n 0 pulse({vdd} 0 521.2n 0.5n 0.5n 479.1n 1u)
Vpreset_n preset_n 0 pulse({vdd} 0 502n 0.5n 0.5n 18n 1u)
XMp1 phi1 phi1_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMn1 phi1 phi1_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpe phi1e phi1e_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMne phi1e phi1e_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpq phiq phiq_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMnq phiq phiq_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpz zen zen_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMnz zen zen_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMp2 phi2 phi2_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMn2 phi2 phi2_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMpp preset preset_n vdda vdda sg13_hv_pmos w=1.8u l=0.4u as=0.612p ad=0.612p ps=4.28u pd=4.28u
XMnp preset preset_n 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwphi1 phi1 0 30f  ; wire estimate
Cwphi1e phi1e 0 30f  ; wire estimate
Cwphiq phiq 0 30f  ; wire estimate
Cwzen zen 0 30f  ; wire estimate
Cwphi2 phi2 0 30f  ; wire estimate
Cwpreset preset 0 20f  ; wire estimate

* CONTROL
* The second cycle resets the integrator; rst_h falls 3 ns after the clock edge that ends it.
* swap_h and rst_h come through inverters with the up-shifter's output sizes.
Vrst_n rst_n 0 pwl(0 0 2.003u 0 2.004u {vdd})
XMpr rst_h rst_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnr rst_h rst_n 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Vswap_n swap_n 0 pwl(0 0 0.5u {vdd} 5.003u {vdd} 5.004u 0)
XMps swap_h swap_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMns swap_h swap_n 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwswap swap_h 0 20f  ; wire estimate
Cwrst rst_h 0 20f  ; wire estimate
Cwbs bs_h 0 22f  ; wire estimate and the down-shifter's input

* CORE
Xcore vdda 0 na nb vcm izcd irc irf phi1 phi1e phi2 phiq preset zen rst_h swap_h bs_h core

.option method=gear reltol=1e-4 klu

.control
set num_threads=1
save v(na) v(nb) v(vcm) v(bs_h) v(xcore.vx) v(xcore.vo) v(xcore.vxhi)

* ONE RUN AT EACH TEMPERATURE
* The state vo - vx is read 3 ns before phi1e falls, with vx held, and vx and vcm 3 ns before
* phi2 falls. The error of counted cycle k, 2 to 7, is taken from states k and k + 1. A step limit of
* 2 ns lets the ramp's done latch set with its crossing latch, and at reltol 5e-4 the run stops on
* a ramp-logic edge, so the limit is 1 ns at reltol 1e-4 with KLU. A cycle whose fine ramp is still
* running when phi2 ends is counted as unfinished.
* Cycles 2 and 3 run with swap low and 5 to 7 with swap high. The swap step lands while vx floats
* between phi2 and phi1e, so its charge is the error of cycle 4 less that of the low half.
* The overshoot is the peak of vx over vcm in phi2, and vx at the zcd's coarse decision is the part
* of it that the zcd's delay makes.
set unfinished_kept = 0
foreach celsius -40 25 125
  let kelvin_now = $celsius + 273.15
  set kelvin_now = "$&kelvin_now"
  alterparam kelvin=$kelvin_now
  reset
  option temp=$celsius
  tran 0.5n 8.6u 0 1n
  let half = vddc / 2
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
  let unfinished = $unfinished_kept
  let k = 2
  while k le 7
    let held_from = k * 1e-6 + 497e-9
    let held_to = held_from + 1e-6
    let phi2_start = k * 1e-6 + 522e-9
    let phi2_end = k * 1e-6 + 997e-9
    set held_from = "$&held_from"
    set held_to = "$&held_to"
    set phi2_start = "$&phi2_start"
    set phi2_end = "$&phi2_end"
    meas tran vo_a find v(xcore.vo) at=$held_from
    meas tran vx_a find v(xcore.vx) at=$held_from
    meas tran vo_b find v(xcore.vo) at=$held_to
    meas tran vx_b find v(xcore.vx) at=$held_to
    meas tran na_level find v(na) at=$held_from
    meas tran nb_level find v(nb) at=$held_from
    meas tran bit_level find v(bs_h) at=$held_from
    meas tran vx_end find v(xcore.vx) at=$phi2_end
    meas tran vcm_end find v(vcm) at=$phi2_end
    meas tran vxhi_end find v(xcore.vxhi) at=$phi2_end
    meas tran overshoot max offset from=$phi2_start to=$phi2_end
    meas tran fine_end when v(xcore.vxhi)=half fall=LAST from=$phi2_start to=$phi2_end
    meas tran coarse_out when v(xcore.vxhi)=half rise=1 from=$phi2_start to=$phi2_end
    meas tran decision find offset at=coarse_out
    let high = max(na_level, nb_level)
    let low = min(na_level, nb_level)
    let bit = bit_level gt half
    let ideal = bit * 40e-15 * high - (1 - bit) * 6 * 40e-15 * (high - low)
    let error = 80e-15 * ((vo_b - vx_b) - (vo_a - vx_a)) - ideal
    let residue = vx_end - vcm_end
    let margin = phi2_end - fine_end
    let overshoot_mv = 1e3 * overshoot
    let decision_mv = 1e3 * decision
    let margin_ns = 1e9 * margin
    echo "cycle $&k bit $&bit error $&error C residue $&residue V overshoot $&overshoot_mv mV, $&decision_mv mV of it at the coarse decision, fine ramp ends $&margin_ns ns before phi2 ends"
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
    let unfinished = unfinished + (vxhi_end gt half)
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
  end
  if $celsius = 25
    set error_room = "$&chopped"
    set residue_room = "$&residue_mv"
    set step_room = "$&step"
    set overshoot_room = "$&overshoot_mv"
    set decision_room = "$&decision_mv"
    set margin_room = "$&margin_ns"
  end
  if $celsius = 125
    set error_hot = "$&chopped"
    set residue_hot = "$&residue_mv"
    set step_hot = "$&step"
    set overshoot_hot = "$&overshoot_mv"
    set decision_hot = "$&decision_mv"
    set margin_hot = "$&margin_ns"
  end
end

* FIGURES
* The charge error and the residue are the means of the two swap halves, as the count sees them.
let drift_cold = $error_cold - $error_room
let drift_hot = $error_hot - $error_room
let residue_drift_cold = $residue_cold - $residue_room
let residue_drift_hot = $residue_hot - $residue_room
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
echo "vx_residue_drift_cold_mv = $&residue_drift_cold"
echo "vx_residue_drift_hot_mv = $&residue_drift_hot"
echo "coarse_overshoot_cold_mv = $overshoot_cold"
echo "coarse_overshoot_room_mv = $overshoot_room"
echo "coarse_overshoot_hot_mv = $overshoot_hot"
echo "coarse_decision_cold_mv = $decision_cold"
echo "coarse_decision_room_mv = $decision_room"
echo "coarse_decision_hot_mv = $decision_hot"
echo "fine_margin_cold_ns = $margin_cold"
echo "fine_margin_room_ns = $margin_room"
echo "fine_margin_hot_ns = $margin_hot"
.endc
.end
