bias currents, common-mode level and its recovery from charge steps
.include spice/bias.sp
.param step_v=1
.csparam vddc={vdd}

* VDDA steps up by 0.1 V at 4 us, for the supply coefficient.
Vdd vdda 0 pwl(0 {vdd} 4u {vdd} 4.1u {vdd + 0.1})
Vpd pd 0 0
Xb vdda 0 pd vbp vbpc vcm izcd irc irf bias

* LOADS ON THEIR OWN SUPPLY
Vload vload 0 {vdd}
Vmz izcdm izcd 0
XMz izcdm izcdm vload vload sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; zcd diode
Vmc ircm irc 0
XMc ircm ircm vload vload sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode
Vmf irf irfm 0
XMf irfm irfm 0 0 sg13_hv_nmos w=1u l=4u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode
XMg1 vload vbp vload vload sg13_hv_pmos w=203u l=6.3u as=1e-12 ad=1e-12 ps=5u pd=5u  ; estimate of the frontend unit gates
XMg2 vload vbpc vload vload sg13_hv_pmos w=96u l=1u as=1e-12 ad=1e-12 ps=5u pd=5u  ; estimate of the frontend cascode gates

* CHARGE STEPS, +40 FC AT 2 US AND -40 FC AT 3 US
Vkick kicksrc 0 pulse(0 {step_v} 2u 1n 1n 1u 10u)
Rkick kicksrc kick 1k
XCk kick vcm cap_cmim w=5.16e-6 l=5.16e-6  ; 40 fF

.option method=gear reltol=1e-6 vntol=1e-9

.control
set num_threads=1
save v(vcm) i(vdd) i(vmz) i(vmc) i(vmf) @n.xb.xm7.nsg13_hv_pmos[ids]
tran 1n 44u 0 2n

* SETTLED VALUES BEFORE THE FIRST STEP
meas tran vcm_v find v(vcm) at=1.99u
let settled = (time gt 1.8u)*(time lt 1.9u)
let irf_na = 1e9*vecmax(i(vmf)*settled)
let izcd_ua = 1e6*vecmax(i(vmz)*settled)
let irc_ua = 1e6*vecmax(i(vmc)*settled)
let idda_ua = -1e6*vecmin(i(vdd)*settled)
echo "irf_na = $&irf_na"
echo "izcd_ua = $&izcd_ua"
echo "irc_ua = $&irc_ua"
echo "idda_ua = $&idda_ua"

* RESIDUE 300 NS AFTER EACH STEP
let before_fall = vecmax(v(vcm)*(time gt 2.98u)*(time lt 2.99u))
let after_rise = vecmax(v(vcm)*(time ge 2.3u)*(time le 2.302u))
let after_fall = vecmax(v(vcm)*(time ge 3.3u)*(time le 3.302u))
let rise_residue = 1e6*abs(after_rise - vcm_v)
let fall_residue = 1e6*abs(after_fall - before_fall)
echo "vcm_recovery_uv = $&rise_residue"
echo "vcm_recovery_uv = $&fall_residue"

* VCM BRANCH AND SUPPLY COEFFICIENT
* The branch current is that of XM7, which feeds vref. The coefficient compares vcm 4 us after the
* 0.1 V supply step with vcm just before it.
meas tran branch find @n.xb.xm7.nsg13_hv_pmos[ids] at=3.99u
meas tran vcm_before find v(vcm) at=3.99u
meas tran vcm_after find v(vcm) at=44u
let vcm_branch_ua = 1e6 * abs(branch)
let vcm_supply_mv_per_v = 1e3 * (vcm_after - vcm_before) / 0.1
let vcm_branch_per_izcd = vcm_branch_ua / izcd_ua
echo "vcm_branch_ua = $&vcm_branch_ua"
echo "vcm_branch_per_izcd = $&vcm_branch_per_izcd"
echo "vcm_supply_mv_per_v = $&vcm_supply_mv_per_v"
.endc
.end
