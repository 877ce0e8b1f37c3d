.subckt ramp VDDA VSS vo vcm phi1e phi2 preset rst_h vxhi irc irf

* REFERENCES
xmrc irc irc VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA coarse reference diode
xmrf irf irf VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA fine reference diode

* COARSE SOURCE, ON IN PHI2 UNTIL THE CROSSING
* phi2 itself gates the source off, so it ends with phi2 and never waits for the latch to clear.
xmc vo gc VDDA VDDA sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 1.2 uA into vo
xmcpa gc phi2_b hc VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcpb hc up irc VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcoa gc phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcob gc up_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch

* FINE SINK, ON FROM THE CROSSING WHILE VX IS HIGH
* The gate is switched, not the drain, so the charge left on vo at turn-off is
* only the overlap of xmf and does not follow vo.
xmf vo gf VSS VSS sg13_hv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 30 nA out of vo
xmfpa gf vxhi hf VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfpb hf up irf VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfoa gf vxhi_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfob gf up_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch

* PRESET AND CLAMP
* The preset runs while vx floats between the end of phi1e and the start of phi2.
xmpre vo preset VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vo to ground in under 10 ns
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

* INVERTERS
xmxp vxhi_b vxhi VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmxn vxhi_b vxhi VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmip phi2_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmin phi2_b phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends ramp
