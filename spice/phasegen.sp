.subckt phasegen VDDA VSS clk_h pd_h phi1 phi1e phi2 phiq preset zen

* CLOCK AND POWER-DOWN MERGE
xmncka ab clk_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmnckb ab pd_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmpcka ab_s clk_h VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked pair, twice minimum
xmpckb ab pd_h ab_s VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stacked pair, twice minimum
xmna a ab VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmpa a ab VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum logic

* NON-OVERLAP RAMP
* One slow node gives both gaps. phi1 follows it through a low threshold and phi2 through a
* high one, so on either clock edge the phase that ends crosses first.
xmpr dly a VDDA VDDA sg13_hv_pmos w=0.3u l=5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, sets the phi1 to phi2 gap
xmnr dly a VSS VSS sg13_hv_nmos w=0.3u l=14u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, sets the phi2 to phi1 gap
xcr dly VSS cap_cmim w=5.11u l=5.11u  $ 40 fF ramp capacitor

* THRESHOLDS
xmnlo p1x dly VSS VSS sg13_hv_nmos w=1u l=1u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ strong pull-down, low threshold
xmplo p1x dly VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, long against crowbar on the ramp
xmnhi p2x_b dly VSS VSS sg13_hv_nmos w=0.3u l=3u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak, long against crowbar on the ramp
xmphi p2x_b dly VDDA VDDA sg13_hv_pmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ strong pull-up, high threshold

* PHI1
xmn1b phi1_n p1x VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmp1b phi1_n p1x VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum logic
xmno1 phi1 phi1_n VSS VSS sg13_hv_nmos w=0.45u l=0.45u as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ about 45 fF in 1 ns
xmpo1 phi1 phi1_n VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 45 fF in 1 ns

* PHI2
xmno2 phi2 p2x_b VSS VSS sg13_hv_nmos w=0.45u l=0.45u as=0.153p ad=0.153p ps=1.58u pd=1.58u  $ about 50 fF in 1 ns
xmpo2 phi2 p2x_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ about 50 fF in 1 ns

* PHI1E
* phi1e ends on the clock edge itself, ahead of phi1, and starts with phi1.
xmnea phi1e_n p1x phi1e_s VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair, twice minimum
xmneb phi1e_s a VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair, twice minimum
xmpea phi1e_n p1x VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum logic
xmpeb phi1e_n a VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum logic
xmnoe phi1e phi1e_n VSS VSS sg13_hv_nmos w=1.5u l=0.45u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ fast vx switch opening, injection as before
xmpoe phi1e phi1e_n VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ about 60 fF in 1 ns

* PRESET, FROM THE END OF PHI1E TO PHI2
* phi1e is an input as well as a, so the preset cannot start while the vx switch is still on.
xmnpa preset a VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmnpb preset phi1e VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmnpc preset phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ minimum logic
xmppa preset_s1 a VDDA VDDA sg13_hv_pmos w=1.8u l=0.4u as=0.612p ad=0.612p ps=4.28u pd=4.28u  $ stack of three, three times minimum
xmppb preset_s2 phi2 preset_s1 VDDA sg13_hv_pmos w=1.8u l=0.4u as=0.612p ad=0.612p ps=4.28u pd=4.28u  $ stack of three, three times minimum
xmppc preset phi1e preset_s2 VDDA sg13_hv_pmos w=1.8u l=0.4u as=0.612p ad=0.612p ps=4.28u pd=4.28u  $ stack of three, three times minimum

* PHIQ, A PULSE FROM THE START OF PHI1E
xmpq qdly phi1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ fast reset outside phi1e
xmnq qdly phi1e VSS VSS sg13_hv_nmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ starved, sets the phiq width
xcq qdly VSS cap_cmim w=5.11u l=5.11u  $ 40 fF ramp capacitor
xmnqa phiq_n phi1e phiq_s VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stacked pair
xmnqb phiq_s qdly VSS VSS sg13_hv_nmos w=0.6u l=1u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ long against crowbar on the ramp
xmpqa phiq_n phi1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ minimum logic
xmpqb phiq_n qdly VDDA VDDA sg13_hv_pmos w=0.3u l=2u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ long against crowbar on the ramp
xmnoq phiq phiq_n VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ about 35 fF, one latch inverter
xmpoq phiq phiq_n VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ about 35 fF, one latch inverter

* ZCD ENABLE
* The zcd input stage stays on through the whole conversion, so zen moves only with pd_h.
xmnz zen pd_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static in conversion
xmpz zen pd_h VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ static in conversion

* WIRE ESTIMATES
cw_phi1 phi1 VSS 30f  $ wire estimate, phase route across the core
cw_phi1e phi1e VSS 30f  $ wire estimate, phase route across the core
cw_phi2 phi2 VSS 30f  $ wire estimate, phase route across the core
cw_phiq phiq VSS 30f  $ wire estimate, phase route across the core
cw_preset preset VSS 20f  $ wire estimate, phase route to the ramp
cw_zen zen VSS 30f  $ wire estimate, phase route across the core
.ends
