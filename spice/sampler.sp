.subckt sampler VDDA VSS na nb vcm vx phi1 phi1e phi2 bs_h swap_h

* UNIT CAPACITORS
* Cu = 40 fF: 1.5 fF/um2 area plus 0.04 fF/um perimeter at 5.11 um square
xcvbe vx bvbe cap_cmim w=5.11u l=5.11u ; Cu = 40 fF, VBE branch
xcdvbe1 vx bdvbe cap_cmim w=5.11u l=5.11u ; alpha = 6 units of Cu, one draw each
xcdvbe2 vx bdvbe cap_cmim w=5.11u l=5.11u
xcdvbe3 vx bdvbe cap_cmim w=5.11u l=5.11u
xcdvbe4 vx bdvbe cap_cmim w=5.11u l=5.11u
xcdvbe5 vx bdvbe cap_cmim w=5.11u l=5.11u
xcdvbe6 vx bdvbe cap_cmim w=5.11u l=5.11u

* VX RESET SWITCH
* The switch leaves a little over half of its channel charge on vx, so each dummy is a little under
* half its width. The ratio trades the injection's supply coefficient against its constant part,
* which the one-point trim removes.
xmrst vx phi1e vcm VSS sg13_hv_nmos w=0.68u l=0.45u as=0.231p ad=0.231p ps=2.04u pd=2.04u $ against the dummies, 0.09 fC and 0.03 fC/V left
xmdumx vx phi1e_b vx VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ vx-side dummy, shorted
xmdumc vcm phi1e_b vcm VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ vcm-side dummy, shorted

* HIGH AND LOW BUSES
xmhna high swap_b na VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ shared by both plates
xmhnb high swap_h nb VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmhna
xmlna low swap_h na VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmhna
xmlnb low swap_b nb VSS sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmhna

* VBE PLATE
* Series pairs decode the phases in place of gates. Bottom plates only, so the
* charge left on the inner nodes never reaches vx.
xmv1 bvbe phi1 high VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ 40 fF, settles in about 1 ns
xmv2 bvbe phi2 hv1 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmv1
xmv3 hv1 bs_b high VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmv1
xmv4 bvbe phi2 hv2 VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmv1
xmv5 hv2 bs_h VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as xmv1

* DVBE PLATES
xmd1 bdvbe phi1 low VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 240 fF
xmd2 bdvbe phi2 hd1 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmd1
xmd3 hd1 bs_h low VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmd1
xmd4 bdvbe phi2 hd2 VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmd1
xmd5 hd2 bs_b high VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as xmd1

* INVERTERS
xmi1p phi1e_b phi1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmi1n phi1e_b phi1e VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmi2p bs_b bs_h VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmi2n bs_b bs_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmi3p swap_b swap_h VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmi3n swap_b swap_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends sampler
