.subckt ramp VDDA VSS vo vcm phi1e phi2 preset rst_h vxhi irc irf

* REFERENCES
xmrc irc irc VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ 1 uA coarse reference diode, narrow as xmc
xmrf irf irf VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 nA fine reference diode, narrow for a narrow xmf
xmsr sbias irf VSS VSS sg13_hv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 100 nA into the slow reference
xmsrd sbias sbias VDDA VDDA sg13_hv_pmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ slow reference diode, 13 times xms

* COARSE SOURCE, ON IN PHI2 UNTIL THE CROSSING
* As the slow source, the gate stays on irc and the source is switched, to irc when off. With a
* switched gate the channel charge went onto vo at the crossing, and vx overshot by up to 55 mV at
* 125 C, which the fine ramp then had to take back. With the source at irc the drain leaks no GIDL
* into the floating vo.
* phi2 itself switches the source off, so it ends with phi2 and never waits for the latch to clear.
xmc vo irc hc VDDA sg13_hv_pmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 0.6 uA, minimum width, since its drain edge leaks into vo at 125 C
xmcpa hc phi2_b hcp VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcpb hcp up VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcoa hc phi2 irc VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcob hc up_b irc VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch

* FINE SINK, FROM THE CROSSING UNTIL VX FIRST FALLS
* The gate is switched, not the drain, so the charge left on vo at turn-off is
* only the overlap of xmf and does not follow vo.
xmf vo gf VSS VSS sg13_hv_nmos w=0.3u l=4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 30 nA out of vo, narrow against leakage
xmfpa gf vxhi hf VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfpb hf up hf2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfpc hf2 slow_b irf VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfoa gf vxhi_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfob gf up_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfoc gf slow VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch

* SLOW SOURCE, FROM THE FIRST FALL OF VX UNTIL THE NEXT TRIP
* It brings vx back up to the trip point at a quarter of the fine slope, so the overshoot
* that phi2 leaves on vx is a fraction of the fine one, and the fine sink's turn-off kick is taken
* back with it.
* The gate stays on sbias and the source is switched: a switched gate of this size took 150 ns to
* reach sbias and left the segment unfinished, and the source, tied to sbias when off, stops the
* current within a nanosecond without moving any charge of the gate into vo.
xms vo sbias hs VDDA sg13_hv_pmos w=0.3u l=8u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ 7.5 nA into vo, a quarter of xmf, minimum width as xmc
xmspa hs vxhi hsp VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmspb hsp slow_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmsoa hs vxhi_b sbias VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmsob hs slow sbias VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xcsb sbias VDDA cap_cmim w=8u l=8u $ 96 fF, holds sbias as the source steps

* PRESET AND CLAMP
* The preset runs while vx floats between the end of phi1e and the start of phi2. Outside it the
* middle of the stack is held at VDDA, so xmpre sits at a negative gate voltage and leaks next to
* nothing from vo at 125 C.
xmpre vo preset pre VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair, vo to ground in under 10 ns
xmpre2 pre preset VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stacked pair
xmpreh pre preset VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmclr vo rst_h clr VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ rst_h device beside vo, its gate is static in conversion
xmclp clr phi1e vcm VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clamp in phi1e only, clear of the preset

* CROSSING LATCH
* A precharged node, discharged by vxhi in phi2. No path can charge it again before phi2
* ends, so a long time step cannot flip it back. The keeper only holds it high.
xmup up_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge outside phi2
xmuk up_b up VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xmua up_b vxhi hu VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper
xmub hu phi2 VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper
xcup up_b VSS cap_cmim w=2.5u l=2.5u $ 10 fF hold capacitor
xmuip up up_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmuin up up_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* FALL LATCH
* Built as the crossing latch, discharged once vxhi falls after the crossing.
xmlp slow_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge outside phi2
xmlk slow_b slow VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak keeper
xmla slow_b up hl VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper
xmlb hl vxhi_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ overpowers the keeper
xcl slow_b VSS cap_cmim w=2.5u l=2.5u $ 10 fF hold capacitor
xmlip slow slow_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmlin slow slow_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* INVERTERS
xmxp vxhi_b vxhi VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmxn vxhi_b vxhi VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmip phi2_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmin phi2_b phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* WIRE ESTIMATES
cwhc hc VSS 3f $ wire estimate, switched source of xmc
cwhs hs VSS 3f $ wire estimate, switched source of xms

.ends ramp
