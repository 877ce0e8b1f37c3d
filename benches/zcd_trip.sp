zcd: chopped trip point at the slow slope, its drift after a 25 C trim, and the delays at the coarse and fine slopes
.include spice/zcd.sp
.param kelvin=298.15 swap=0
.csparam vddc={vdd}

* SUPPLY AND BIAS
* VDDA and every bench source ramp up from zero over the first 0.5 us, so the run starts from a
* trivial operating point. From a full supply the operating point failed in some mismatch samples.
Vdd vdda 0 pwl(0 0 0.5u {vdd})
Vcm vcm_src 0 pwl(0 0 0.5u 1.0)
XRcm vcm_src vcm 0 rppd w=0.5e-6 l=60e-6  ; about 30 kOhm, the follower's output resistance
XCcm vcm 0 cap_cmim w=18e-6 l=18e-6  ; the bias block's vcm capacitor
Izcd izcd 0 pwl(0 0 0.5u {1u * kelvin / 298.15})
Cwizcd izcd 0 20f  ; wire estimate

* PHASES
* zen is high from phi1 on and the reset switch opens at 510 ns, through an inverter with
* phasegen's output sizes. swap_h comes from an up-shifter output, static in each run.
Vzen zen 0 pwl(0 0 0.5u {vdd})
Vphi1e_n phi1e_n 0 pulse(0 {vdd} 510n 0.5n 0.5n 10u 20u)
XMpe phi1e phi1e_n vdda vdda sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u
XMne phi1e phi1e_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cwphi1e phi1e 0 30f  ; wire estimate
Vswap_n swap_n 0 pwl(0 0 0.5u {(1 - swap) * vdd})
XMps swap_h swap_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMns swap_h swap_n 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwswap swap_h 0 30f  ; wire estimate and the sampler's bus switches

* INTEGRATOR ISLAND
* vx carries the seven units of the array and C_I, whose far plate is driven as the ramp drives vo:
* preset to ground, coarse up past vcm, the fine slope of 0.065 mV/ns at vx down to about 60 mV below
* it, and back up at a quarter of that, as the slow segment does, to 60 mV above it. vx meets vcm
* near 1.18 V on vo, since the reset switch's charge shifts the island. Both spans cover the trip
* points of the mismatch samples in each swap state: one of 30 lies near 38 mV at 25 C and past
* 40 mV at -40 C, so a span of 40 mV missed it.
XMrst vx phi1e vcm 0 sg13_hv_nmos w=0.68u l=0.45u as=0.231p ad=0.231p ps=2.04u pd=2.04u
XCs1 vx 0 cap_cmim w=5.11u l=5.11u
XCs2 vx 0 cap_cmim w=5.11u l=5.11u
XCs3 vx 0 cap_cmim w=5.11u l=5.11u
XCs4 vx 0 cap_cmim w=5.11u l=5.11u
XCs5 vx 0 cap_cmim w=5.11u l=5.11u
XCs6 vx 0 cap_cmim w=5.11u l=5.11u
XCs7 vx 0 cap_cmim w=5.11u l=5.11u
Cwvx vx 0 8f  ; wire estimate
XCi1 vx vo cap_cmim w=5.11u l=5.11u
XCi2 vx vo cap_cmim w=5.11u l=5.11u
Vo vo_src 0 pwl(0 0 0.5u 1.0 525n 1.0 535n 0 635n 1.46 2460n 0.91 9612n 1.45)
Rvo vo_src vo 1k

* COMPARATOR
Xz vdda 0 vx vcm zen phi1e swap_h izcd vxhi zcd
Cvxhi vxhi 0 5f  ; ramp logic inputs

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(vx) v(vcm) v(vxhi)

* TRIP POINTS AT EACH TEMPERATURE
* The rise of vxhi on the slow way up is where the loop stops, so it is the residue that the loop
* leaves on vx, delay included. The fall on the fine way down gives the fine delay. The coarse delay
* is taken from the crossing of vcm, and its mean over both swap states cancels the offset. The
* window is the rise on the way up less the fall on the way down.
foreach celsius -40 25 125
  let kelvin_now = $celsius + 273.15
  set kelvin_now = "$&kelvin_now"
  let down_sum = 0
  let up_sum = 0
  let window_sum = 0
  let coarse_sum = 0
  foreach state 0 1
    alterparam kelvin=$kelvin_now
    alterparam swap=$state
    reset
    option temp=$celsius
    tran 0.2n 9612n 0 0.5n
    let half = vddc / 2
    let offset = v(vx) - v(vcm)
    meas tran coarse_cross when offset=0 rise=1 from=540n
    meas tran coarse_out when v(vxhi)=half rise=1 from=540n
    meas tran down_out when v(vxhi)=half fall=1 from=640n to=2460n
    meas tran up_out when v(vxhi)=half rise=1 from=2460n
    meas tran down_trip find offset at=down_out
    meas tran up_trip find offset at=up_out
    meas tran slope_from find offset at=1000n
    meas tran slope_to find offset at=2000n
    let slope = (slope_from - slope_to) / 1e-6
    let trip = 1e3 * up_trip
    let fine_trip = 1e3 * down_trip
    let window = 1e3 * (up_trip - down_trip)
    let coarse = 1e9 * (coarse_out - coarse_cross)
    echo "at $celsius C, swap $state: trip $&trip mV, window $&window mV, coarse delay $&coarse ns"
    let down_sum = down_sum + fine_trip
    let up_sum = up_sum + trip
    let window_sum = window_sum + window
    let coarse_sum = coarse_sum + coarse
    if $state = 0
      set trip_low = "$&trip"
    else
      set trip_high = "$&trip"
    end
  end
  let mean = up_sum / 2
  let fine_mean = down_sum / 2
  let window_mean = window_sum / 2
  let coarse_mean = coarse_sum / 2
  let fine_delay = -1e-3 * fine_mean / slope * 1e9
  if $celsius = -40
    set low_cold = "$trip_low"
    set high_cold = "$trip_high"
    set mean_cold = "$&mean"
    set window_cold = "$&window_mean"
    set coarse_cold = "$&coarse_mean"
    set fine_cold = "$&fine_delay"
  end
  if $celsius = 25
    set low_room = "$trip_low"
    set high_room = "$trip_high"
    set mean_room = "$&mean"
    set window_room = "$&window_mean"
    set coarse_room = "$&coarse_mean"
    set fine_room = "$&fine_delay"
  end
  if $celsius = 125
    set low_hot = "$trip_low"
    set high_hot = "$trip_high"
    set mean_hot = "$&mean"
    set window_hot = "$&window_mean"
    set coarse_hot = "$&coarse_mean"
    set fine_hot = "$&fine_delay"
  end
end

* FIGURES
* A trip point shift moves the island's capacitance to ground (seven units and the vx wire,
* 288 fF) times the shift every cycle. The figures of the swap-low state alone show what the
* chopper takes away.
let plain_drift_cold = $low_cold - $low_room
let plain_drift_hot = $low_hot - $low_room
let drift_cold = $mean_cold - $mean_room
let drift_hot = $mean_hot - $mean_room
let plain_charge_cold = -0.288 * plain_drift_cold
let plain_charge_hot = -0.288 * plain_drift_hot
let charge_cold = -0.288 * drift_cold
let charge_hot = -0.288 * drift_hot
echo "zcd_trip_low_cold_mv = $low_cold"
echo "zcd_trip_low_room_mv = $low_room"
echo "zcd_trip_low_hot_mv = $low_hot"
echo "zcd_trip_high_cold_mv = $high_cold"
echo "zcd_trip_high_room_mv = $high_room"
echo "zcd_trip_high_hot_mv = $high_hot"
echo "zcd_trip_mean_cold_mv = $mean_cold"
echo "zcd_trip_mean_room_mv = $mean_room"
echo "zcd_trip_mean_hot_mv = $mean_hot"
echo "zcd_plain_drift_charge_cold_fc = $&plain_charge_cold"
echo "zcd_plain_drift_charge_hot_fc = $&plain_charge_hot"
echo "zcd_drift_cold_mv = $&drift_cold"
echo "zcd_drift_hot_mv = $&drift_hot"
echo "zcd_drift_charge_cold_fc = $&charge_cold"
echo "zcd_drift_charge_hot_fc = $&charge_hot"
echo "zcd_window_cold_mv = $window_cold"
echo "zcd_window_room_mv = $window_room"
echo "zcd_window_hot_mv = $window_hot"
echo "zcd_coarse_delay_cold_ns = $coarse_cold"
echo "zcd_coarse_delay_room_ns = $coarse_room"
echo "zcd_coarse_delay_hot_ns = $coarse_hot"
echo "zcd_fine_delay_cold_ns = $fine_cold"
echo "zcd_fine_delay_room_ns = $fine_room"
echo "zcd_fine_delay_hot_ns = $fine_hot"
.endc
.end
