frontend dVBE, mean of the two swap states
.include spice/bias.sp
.include spice/frontend.sp

* The supply rises from zero in 1 us, so the start-up leg brings the bias up as in the macro: the
* operating point at full supply did not converge at tt, nor in 1 of 30 mismatch samples at ff with
* wcs passives. The 1 uA side takes about 8 us to settle, as in the wakeup bench, so the first
* state is read at 14.94 us and the second 3 us after the swap.
Vdd vdda 0 pwl(0 0 1u {vdd})
Btemp kelvin 0 v=temper+273.15
Xb vdda 0 0 vbp vbpc vcm izcd irc irf bias
Xf vdda 0 vbp vbpc 0 swap na nb frontend

* SWAP, LOW UNTIL 15 US
Vswap swapsrc 0 pulse(0 {vdd} 15u 2n 2n 10u 20u)
Rswap swapsrc swap 1k

* SAMPLER BOTTOM PLATES, 7 X 40 FF ON EACH NODE
Vhold hold 0 1
XCa0 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa1 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa2 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa3 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa4 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa5 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCa6 hold na cap_cmim w=5.16e-6 l=5.16e-6
XCb0 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb1 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb2 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb3 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb4 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb5 hold nb cap_cmim w=5.16e-6 l=5.16e-6
XCb6 hold nb cap_cmim w=5.16e-6 l=5.16e-6

* BIAS LOADS
XMz izcd izcd vdda vdda sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; zcd diode
XMc irc irc vdda vdda sg13_hv_pmos w=2u l=2u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode
XMf irf irf 0 0 sg13_hv_nmos w=1u l=4u as=1e-12 ad=1e-12 ps=5u pd=5u  ; ramp diode

.option method=gear reltol=1e-4

.control
set num_threads=1
save v(na) v(nb) v(kelvin) @n.xf.xmch.nsg13_hv_pmos[ids] @n.xf.xmc0.nsg13_hv_pmos[ids]
tran 5n 18u 0 5n
let swap0 = (time gt 14.94u)*(time lt 14.95u)
let swap1 = (time gt 17.94u)*(time lt 17.95u)
let dvbe0 = vecmax((v(na) - v(nb))*swap0)
let dvbe1 = vecmax((v(nb) - v(na))*swap1)
let dvbe = 500*(dvbe0 + dvbe1)
echo "dvbe_mv = $&dvbe"

* NON-PTAT PART
* The ideal dVBE takes the ratio of the two unit currents as simulated and the kit's nf with its
* temperature coefficient (tnf, about tnom = 27 C). The VBIC reverse Early term (ver = 5.3 V) adds
* nf kT/q ln((1 - VBE_L/ver)/(1 - VBE_H/ver)), about 0.5 mV at 25 C, which grows nearly as T
* squared, so a 25 C trim takes most of it and no density removes it. It is printed apart.
let ratio = vecmax(abs(@n.xf.xmch.nsg13_hv_pmos[ids])*swap0)/vecmax(abs(@n.xf.xmc0.nsg13_hv_pmos[ids])*swap0)
let kelvin = vecmax(v(kelvin)*swap0)
let nf = 1.018*(1 + 1.5e-4*(kelvin - 300.15))
let ideal = nf*1.380649e-23*kelvin/1.602176634e-19*ln(ratio)
let dvbe_error = dvbe - 1000*ideal
let vbe_high = 0.5*(vecmax(v(na)*swap0) + vecmax(v(nb)*swap1))
let vbe_low = 0.5*(vecmax(v(nb)*swap0) + vecmax(v(na)*swap1))
let early = 1000*nf*1.380649e-23*kelvin/1.602176634e-19*ln((1 - vbe_low/5.3)/(1 - vbe_high/5.3))
let rest = dvbe_error - early
let ratio_ppm = 1e6*(ratio/31 - 1)
echo "current_ratio_ppm = $&ratio_ppm"
echo "dvbe_error_mv = $&dvbe_error"
echo "dvbe_early_mv = $&early"
echo "dvbe_error_rest_mv = $&rest"
let vbe_mv = 1000*vbe_high
echo "vbe_mv = $&vbe_mv"
.endc
.end
