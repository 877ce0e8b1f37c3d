frontend dVBE, mean of the two swap states
.include spice/bias.sp
.include spice/frontend.sp

Vdd vdda 0 {vdd}
Xb vdda 0 0 vbp vbpc vcm izcd irc irf bias
Xf vdda 0 vbp vbpc 0 swap na nb frontend

* SWAP, LOW UNTIL 3 US
Vswap swapsrc 0 pulse(0 {vdd} 3u 2n 2n 10u 20u)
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
save v(na) v(nb)
tran 5n 6u 0 5n
let swap0 = (time gt 2.94u)*(time lt 2.95u)
let swap1 = (time gt 5.94u)*(time lt 5.95u)
let dvbe0 = vecmax((v(na) - v(nb))*swap0)
let dvbe1 = vecmax((v(nb) - v(na))*swap1)
let dvbe = 500*(dvbe0 + dvbe1)
echo "dvbe_mv = $&dvbe"
.endc
.end
