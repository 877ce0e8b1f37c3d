hackle-therm wake-up: dVBE after power-down release, clock running
.include spice/hackle_therm.sp
.include benches/include/macro.sp
.csparam vddc={vdd}

.control
set num_threads=1
save v(xtop.na) v(xtop.nb) v(xtop.pd_h)
tran 2n 36u 0 2n

* SAMPLES
* dVBE is read 3 ns before each falling clock edge, at the end of phi1, from the release on.
let half_analog = vddc / 2
set half_analog = "$&half_analog"
meas tran t_release when v(xtop.pd_h)=$half_analog fall=1
echo "release $&t_release" > settle.txt
echo "tolerance 0.5e-3" >> settle.txt
let at_time = floor(t_release / 1e-6) * 1e-6 + 1e-6 - 3e-9
while at_time lt 35.5e-6
  set at_time = "$&at_time"
  meas tran na_now find v(xtop.na) at=$at_time
  meas tran nb_now find v(xtop.nb) at=$at_time
  let dvbe = na_now - nb_now
  echo "sample $&at_time $&dvbe" >> settle.txt
  let at_time = at_time + 1e-6
end
.endc
.end
