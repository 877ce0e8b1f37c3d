sampler: vx reset switch injection at VDDA 3.0, 3.3 and 3.6 V
.include spice/sampler.sp
.param supply={vdd}

* SUPPLY AND REFERENCES
Vdd vdda 0 {supply}
Vcm vcm_src 0 1.0
XRcm vcm_src vcm 0 rppd w=0.5e-6 l=60e-6  ; about 30 kOhm, the follower's output resistance
XCcm vcm 0 cap_cmim w=18e-6 l=18e-6  ; the bias block's vcm capacitor

* DIODE NODES
* The probes take the charge that the array's bottom plates return to the front end.
Vna na_src 0 0.75
Rna na_src na 830  ; VT / 31 uA
XCna na 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Vnb nb_src 0 0.66
Rnb nb_src nb 26k  ; VT / 1 uA
XCnb nb 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Vprobe_na na_pin na 0
Vprobe_nb nb_pin nb 0

* PHASES
* phi1 stays high, so the bottom plates rest on the diode nodes and only phi1e moves. phi1e comes
* through an inverter with phasegen's output sizes.
Vphi1 phi1 0 {supply}
Vphi2 phi2 0 0
Vbs bs_h 0 0
Vswap swap_h 0 0
Vphi1e_n phi1e_n 0 pulse(0 {supply} 20n 1n 1n 200n 400n)
XMpe phi1e phi1e_n vdda vdda sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMne phi1e phi1e_n 0 0 sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u
Cwphi1e phi1e 0 30f  ; wire estimate

* SAMPLER AND ITS LOADS
Xs vdda 0 na_pin nb_pin vcm vx phi1 phi1e phi2 bs_h swap_h sampler
Vprobe_ci vx vx_load 0
Cwvx vx_load 0 8f  ; wire estimate, as in the core
XCi1 vx_load vo cap_cmim w=5.11u l=5.11u  ; C_I
XCi2 vx_load vo cap_cmim w=5.11u l=5.11u
Cvo vo 0 16f  ; ramp drains, quantizer gate and wire, estimate
* zcd input device, on as in phi1
XMz tail vx_load zcd_drain tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Iz vdda tail 1.5u
Vzd zcd_drain 0 0.3

.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18

.control
set num_threads=1
save v(vx) v(vcm) v(phi1e) i(vprobe_na) i(vprobe_nb) i(vprobe_ci)

* CHARGE INTO VX AS PHI1E FALLS
* Every plate on vx is measured through a probe, so the island's charge change is their sum. The
* window ends 80 ns after the edge, with the bottom plates settled and vx floating.
foreach level 3.0 3.3 3.6
  if $level = 3.0
    set tag = "3v0"
  end
  if $level = 3.3
    set tag = "3v3"
  end
  if $level = 3.6
    set tag = "3v6"
  end
  alterparam supply=$level
  reset
  tran 0.1n 150n 0 0.1n
  meas tran q_ci integ i(vprobe_ci) from=15n to=100n
  meas tran q_na integ i(vprobe_na) from=15n to=100n
  meas tran q_nb integ i(vprobe_nb) from=15n to=100n
  meas tran vx_before find v(vx) at=15n
  meas tran vx_after find v(vx) at=100n
  let charge = 1e15 * (q_ci + q_na + q_nb)
  let step = 1e3 * (vx_after - vx_before)
  echo "injection_{$tag}_fc = $&charge"
  echo "vx step at $level V: $&step mV"
  if $level = 3.0
    set charge_low = "$&charge"
  end
  if $level = 3.6
    set charge_high = "$&charge"
  end
end
let coefficient = ($charge_high - $charge_low) / 0.6
echo "injection_supply_fc_per_v = $&coefficient"
.endc
.end
