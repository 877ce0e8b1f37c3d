.subckt ramp VDDA VSS vo vcm phi1 phi2 rst_h vxhi irc irf

* REFERENCES
xmrc irc irc VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA coarse reference diode
xmrf irf irf VSS VSS sg13_hv_nmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 100 nA fine reference diode

* COARSE SOURCE
xmc vo gc VDDA VDDA sg13_hv_pmos w=2.4u l=2u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ 1.2 uA into vo
xmcpass gc coarse_b irc VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch
xmcoff gc coarse VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch

* FINE SINK
* The gate is switched, not the drain, so the charge left on vo at turn-off is
* only the overlap of xmf and does not follow vo.
xmf vo gf VSS VSS sg13_hv_nmos w=0.6u l=4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 30 nA out of vo
xmfpass gf fine irf VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch
xmfoff gf fine_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum switch

* PRESET AND CLAMP
xmpre vo preset VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ vo to ground in under 10 ns
xmclr vo rst_h clr VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ rst_h device beside vo, its gate is static in conversion
xmclp clr phi1 vcm VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ clamp in phi1 only, so rst_h may fall as late as phi1 rises

* PRESET TIMER
* A starved pull-up charges the delay node, so the preset lasts about 12 ns and
* ends at once when phi2 falls.
xmt1p dly_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt1n dly_b phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmt2p dly dly_b VDDA VDDA sg13_hv_pmos w=0.3u l=6u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak, sets the preset width
xmt2n dly dly_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ fast reset when phi2 falls
xcdly dly VSS cap_cmim w=5.11u l=5.11u ; 40 fF timing load
xmt3p armed_b dly VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt3n armed_b dly VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmt4p armed armed_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt4n armed armed_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmt5p phi2_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt5n phi2_b phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* preset = phi2 & !armed
xmp1p hp1 phi2_b VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fast preset edge
xmp2p preset armed hp1 VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ fast preset edge
xmp1n preset phi2_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmp2n preset armed VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* CROSSING LATCH, SET BY VXHI AFTER THE PRESET
xma1p up_b vxhi VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma2p up_b armed VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma1n up_b vxhi ha1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xma2n ha1 armed VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xma3p up up_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma4p up up_b_hold VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma3n up up_b ha2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xma4n ha2 up_b_hold VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xma5p up_b_hold up VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma6p up_b_hold phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xma5n up_b_hold up ha3 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xma6n ha3 phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* DONE LATCH, SET WHEN VXHI FALLS AGAIN
xmb0p vxhi_b vxhi VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb0n vxhi_b vxhi VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb1p dn_b vxhi_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb2p dn_b up VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb1n dn_b vxhi_b hb1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb2n hb1 up VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb3p dn dn_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb4p dn dn_b_hold VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb3n dn dn_b hb2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb4n hb2 dn_b_hold VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb5p dn_b_hold dn VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb6p dn_b_hold phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmb5n dn_b_hold dn hb3 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmb6n hb3 phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

* SOURCE CONTROL
* coarse = armed & !up, fine = up & !dn
xmg1p coarse_b armed VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmg2p coarse_b up_b_hold VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmg1n coarse_b armed hg1 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmg2n hg1 up_b_hold VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmg3p coarse coarse_b VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmg3n coarse coarse_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmh1p hh1 up_b_hold VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmh2p fine dn hh1 VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmh1n fine up_b_hold VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmh2n fine dn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmh3p fine_b fine VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmh3n fine_b fine VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends ramp
