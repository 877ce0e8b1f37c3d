hackle-therm wake-up: dVBE after power-down release, clock running
.include spice/hackle_therm.sp
.include benches/include/macro.sp
.csparam vddc={vdd}

.control
set num_threads=1
save v(xtop.na) v(xtop.nb) v(xtop.pd_h) v(xtop.vcm) v(xtop.phi2) @n.xtop.xfront.xmch.nsg13_hv_pmos[ids]
* Steps of at most 10 ns: the logic edges set the step elsewhere (Design failures, "Record CPU:
* the clock pin buffer and a 10 ns step limit").
tran 2n 36u 0 10n

* SAMPLES
* dVBE is read 3 ns before each falling clock edge, at the end of phi1, from the release on.
let half_analog = vddc / 2
set half_analog = "$&half_analog"
meas tran t_release when v(xtop.pd_h)=$half_analog fall=1
echo "release $&t_release" > settle.txt
echo "tolerance 0.5e-3" >> settle.txt
let at_time = floor(t_release / 1e-6) * 1e-6 + 1e-6 - 3e-9
meas tran vcm_end find v(xtop.vcm) at=35.997e-6
let vcm_late = t_release
while at_time lt 35.5e-6
  set at_time = "$&at_time"
  meas tran na_now find v(xtop.na) at=$at_time
  meas tran nb_now find v(xtop.nb) at=$at_time
  meas tran vcm_now find v(xtop.vcm) at=$at_time
  let dvbe = na_now - nb_now
  echo "sample $&at_time $&dvbe" >> settle.txt
  if abs(vcm_now - vcm_end) gt 10e-3
    let vcm_late = at_time
  end
  let at_time = at_time + 1e-6
end

* BIAS BEFORE THE PHASES
* vcm is read with dVBE, so its settling time is rounded up to a whole cycle and must come out
* below first_phase_us. The high unit's peak current after release is printed against its
* final value.
set release_time = "$&t_release"
meas tran t_phase when v(xtop.phi2)=$half_analog rise=1 td=$release_time
let first_phase = 1e6 * (t_phase - t_release)
let vcm_settle = 1e6 * (vcm_late - t_release)
let unit_current = abs(@n.xtop.xfront.xmch.nsg13_hv_pmos[ids])
let unit_end = vecmax(unit_current * (time gt 35.9e-6))
let unit_peak = vecmax(unit_current * (time gt t_release))
let front_end_peak = unit_peak / unit_end
echo "first_phase_us = $&first_phase"
echo "vcm_settle_us = $&vcm_settle"
echo "front_end_peak_ratio = $&front_end_peak"
.endc
.end
