quantizer: net charge into the integrator over one phiq pulse, vo from 0.65 to 1.35 V
.include spice/sampler.sp
.include spice/ramp.sp
.include spice/quantizer.sp
.param vo_start=1.0

* SUPPLY AND REFERENCES
Vdd vdda 0 {vdd}
Vcm vcm_src 0 1.0
XRcm vcm_src vcm 0 rppd w=0.5e-6 l=60e-6  ; about 30 kOhm, the follower's output resistance
XCcm vcm 0 cap_cmim w=18e-6 l=18e-6  ; the bias block's vcm capacitor
Vna na_src 0 0.75
Rna na_src na 830  ; VT / 31 uA
XCna na 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Vnb nb_src 0 0.66
Rnb nb_src nb 26k  ; VT / 1 uA
XCnb nb 0 cap_cmim w=25.8u l=25.8u  ; front-end decoupling
Irc irc 0 1u
Irf vdda irf 100n

* PHASES IN PHI1
* vx is held at vcm by the reset switch, the ramp is idle and phiq comes through an inverter with
* phasegen's output sizes.
Vphi1 phi1 0 {vdd}
Vphi1e phi1e 0 {vdd}
Vphi2 phi2 0 0
Vrst rst_h 0 0
Vpreset preset 0 0
Vswap swap_h 0 0
Vvxhi vxhi 0 0
Vphiq_n phiq_n 0 pulse({vdd} 0 100n 1n 1n 100n 1u)
XMpq phiq phiq_n vdda vdda sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMnq phiq phiq_n 0 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwphiq phiq 0 30f  ; wire estimate

* INTEGRATOR
* The probe takes the charge into C_I from the vo side, which is the integrator's error while vx
* is held.
Xs vdda 0 na nb vcm vx phi1 phi1e phi2 bs_h swap_h sampler
Cwvx vx 0 8f  ; wire estimate
XCi1 vx vo_plate cap_cmim w=5.11u l=5.11u  ; C_I
XCi2 vx vo_plate cap_cmim w=5.11u l=5.11u
Vprobe vo vo_plate 0
Cwvo vo 0 6f  ; wire estimate
Xr vdda 0 vo vcm phi1e phi2 preset rst_h vxhi irc irf ramp
Xq vdda 0 vo vcm phiq rst_h bs_h quantizer
Cwbs bs_h 0 20f  ; wire estimate to the down-shifter
* The quantizer's SR latch holds with rst_h low, so the operating point is told its state
* (ss, bcs, -40 C: the balanced latch stopped the operating point on bs_h), and so are the ramp's
* precharged latches and the off sources' switched nodes (ff_hot, -40 C: the operating point
* failed at vo 1.15 V on a singular matrix at xr.hs).
.nodeset v(bs_h)=0 v(xq.bs_hold)={vdd} v(xr.up_b)={vdd} v(xr.slow_b)={vdd} v(xr.hs)={vdd - 0.8} v(xr.hc)={vdd - 1.4}

* INITIAL VO
* A bench switch sets vo and opens 30 ns before the window, since an operating point with vo
* floating does not always converge.
Vset vo_set 0 {vo_start}
Vset_gate set_gate 0 pulse({vdd} 0 20n 1n 1n 1 2)
XMset vo set_gate vo_set 0 sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u
.option method=gear reltol=1e-4 abstol=1e-15 chgtol=1e-18

.control
set num_threads=1
save v(vo) v(vx) v(phiq) v(bs_h) i(vprobe)

* SWEEP OF VO
* The window spans the whole pulse and 250 ns of precharge, as in phi1, and the charge includes
* what vo leaks over it. The leakage alone is read over an equal window without a pulse.
set worst_kept = 0
set leak_kept = 0
foreach level 0.65 0.75 0.85 0.95 1.05 1.15 1.25 1.35
  alterparam vo_start=$level
  reset
  tran 0.2n 850n 0 0.5n
  meas tran q_ci integ i(vprobe) from=50n to=450n
  meas tran q_leak integ i(vprobe) from=450n to=850n
  meas tran vo_at find v(vo) at=50n
  meas tran decision find v(bs_h) at=190n
  let charge = 1e15 * q_ci
  let leakage = 1e12 * q_leak / 400e-9
  echo "vo $&vo_at V, bs_h $&decision V: $&charge fC, leakage $&leakage pA"
  let kept = $worst_kept
  if abs(charge) > abs(kept)
    set worst_kept = "$&charge"
  end
  let kept = $leak_kept
  if abs(leakage) > abs(kept)
    set leak_kept = "$&leakage"
  end
end
echo "vo_leakage_worst_pa = $leak_kept"
echo "kickback_worst_fc = $worst_kept"
.endc
.end
