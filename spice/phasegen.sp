.subckt phasegen VDDA VSS clk_h pd_h phi1 phi1e phi2 phiq zen

* CLOCK AND POWER-DOWN MERGE
xmncka ab clk_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input gate
xmnckb ab pd_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ input gate
xmpcka ab_s clk_h VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ input gate, stacked
xmpckb ab pd_h ab_s VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ input gate, stacked
xmna a ab VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives a delay and two gates
xmpa a ab VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives a delay and two gates

* NON-OVERLAP DELAYS
* Each delay is slow only on the edge that opens a gap, so the other edge resets it at once.
xmnda1 ad_r a VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets the ramp fast
xmpda1 ad_r a VDDA VDDA sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, sets phi1e to phi1 gap
xcda ad_r VSS cap_cmim w=4u l=4u  $ ramp cap, sets phi1e to phi1 gap
xmnda2 ad ad_r VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmpda2 ad ad_r VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmnd11 phi1d_b_r phi1_n VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, sets phi1 to phi2 gap
xmpd11 phi1d_b_r phi1_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets the ramp fast
xcd1 phi1d_b_r VSS cap_cmim w=4u l=4u  $ ramp cap, sets phi1 to phi2 gap
xmnd12 phi1d_b phi1d_b_r VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmpd12 phi1d_b phi1d_b_r VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmnd21 phi2d_b_r phi2_n VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, sets phi2 to phi1 gap
xmpd21 phi2d_b_r phi2_n VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets the ramp fast
xcd2 phi2d_b_r VSS cap_cmim w=4u l=4u  $ ramp cap, sets phi2 to phi1 gap
xmnd22 phi2d_b phi2d_b_r VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmpd22 phi2d_b phi2d_b_r VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp

* PHI1
xmng1a phi1_n ad phi1_n_s VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmng1b phi1_n_s phi2d_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmpg1a phi1_n ad VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmpg1b phi1_n phi2d_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmno1 phi1 phi1_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives about 80 fF
xmpo1 phi1 phi1_n VDDA VDDA sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ drives about 80 fF

* PHI1E
xmngea phi1e_n phi1 phi1e_n_s VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmngeb phi1e_n_s a VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmpgea phi1e_n phi1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmpgeb phi1e_n a VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmnoe phi1e phi1e_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives about 80 fF
xmpoe phi1e phi1e_n VDDA VDDA sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ drives about 80 fF

* PHI2
xmng2a phi2_n ab phi2_n_s VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmng2b phi2_n_s phi1d_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmpg2a phi2_n ab VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmpg2b phi2_n phi1d_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmno2 phi2 phi2_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives about 80 fF
xmpo2 phi2 phi2_n VDDA VDDA sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ drives about 80 fF

* PHIQ
xmngqa go phi1_n VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xmngqb go pd_h VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xmpgqa go_s phi1_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ logic, stacked
xmpgqb go pd_h go_s VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ logic, stacked
xmndq1 q1_r go VSS VSS sg13_hv_nmos w=0.3u l=22u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, sets phiq position
xmpdq1 q1_r go VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets the ramp fast
xcdq q1_r VSS cap_cmim w=6u l=6u  $ ramp cap, sets phiq position
xmndq2 q1 q1_r VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmpdq2 q1 q1_r VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmndw1 q2_r q1 VSS VSS sg13_hv_nmos w=0.3u l=32u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, sets phiq width
xmpdw1 q2_r q1 VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets the ramp fast
xcdw q2_r VSS cap_cmim w=8u l=8u  $ ramp cap, sets phiq width
xmndw2 q2 q2_r VSS VSS sg13_hv_nmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmpdw2 q2 q2_r VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long, limits crowbar on the ramp
xmnq2 q2_b q2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xmpq2 q2_b q2 VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmngpa phiq_n q1 phiq_n_s VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmngpb phiq_n_s q2_b VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic, stacked
xmpgpa phiq_n q1 VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmpgpb phiq_n q2_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ logic
xmnoq phiq phiq_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives about 80 fF
xmpoq phiq phiq_n VDDA VDDA sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ drives about 80 fF

* ZCD ENABLE
* ab holds zen across the phi1 to phi2 gap, after q2 has already fallen.
xmngza zen_n q2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xmngzb zen_n ab VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ logic
xmpgza zen_n_s q2 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ logic, stacked
xmpgzb zen_n ab zen_n_s VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ logic, stacked
xmnoz zen zen_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ drives about 80 fF
xmpoz zen zen_n VDDA VDDA sg13_hv_pmos w=3.5u l=0.4u as=1.19p ad=1.19p ps=7.68u pd=7.68u  $ drives about 80 fF

* WIRE ESTIMATES
cw_phi1 phi1 VSS 30f  $ wire estimate, phase route across the core
cw_phi1e phi1e VSS 30f  $ wire estimate, phase route across the core
cw_phi2 phi2 VSS 30f  $ wire estimate, phase route across the core
cw_phiq phiq VSS 30f  $ wire estimate, phase route across the core
cw_zen zen VSS 30f  $ wire estimate, phase route across the core
.ends
