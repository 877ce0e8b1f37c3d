bias start-up from a fast and a slow supply ramp
.include spice/bias.sp
.include spice/frontend.sp
.param vstart={vdd} tramp=1u

Vdd vdda 0 pwl(0 {vstart} {tramp} {vdd})
Xb vdda 0 0 vbp vbpc vcm izcd irc irf bias
Vmf vdda vddf 0
Xf vddf 0 vbp vbpc 0 0 na nb frontend

* LOADS
Vmz izcdm izcd 0
XMz izcdm izcdm vdda vdda sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; zcd diode
XMc irc irc vdda vdda sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode
XMf irf irf 0 0 sg13_hv_nmos w=1u l=4u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode

.option method=gear reltol=1e-4

.control
set num_threads=1
save i(vmf) i(vmz) @n.xb.xms.nsg13_hv_pmos[ids]

* REFERENCE, SUPPLY STEADY FROM THE OPERATING POINT
tran 20n 30u
let front_end = vecmax(i(vmf)*(time gt 29u))
let zcd_end = vecmax(i(vmz)*(time gt 29u))
set front_ref = $&front_end
set zcd_ref = $&zcd_end

* FAST AND SLOW RAMPS FROM 0 V
foreach ramp 1u 100u
  alterparam vstart=0
  alterparam tramp=$ramp
  reset
  tran 20n 130u
  let front_error = abs(i(vmf)/$front_ref - 1)
  let zcd_error = abs(i(vmz)/$zcd_ref - 1)
  let worst = (front_error gt zcd_error)*front_error + (front_error le zcd_error)*zcd_error
  let ramp_end = $ramp
  let last_out = vecmax(time*(worst gt 0.02)*(time gt ramp_end))
  let settle = (last_out gt 0)*(last_out - ramp_end)*1e6
  echo "settle_us = $&settle"
  let leg = 1e9*vecmax(abs(@n.xb.xms.nsg13_hv_pmos[ids])*(time gt 120u))
  echo "startup_leg_na = $&leg"
end
.endc
.end
