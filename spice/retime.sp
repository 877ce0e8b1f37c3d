.subckt retime VDDA VSS phi1 phi2 swap_h rst_h swap_r rst_r

* SWAP LATCH, OPEN IN PHI1
* swap_r moves while vx is held at vcm, so the zcd chopper and the bus switches put no charge
* into the integrator, and phi1 starts a full non-overlap gap after phi2 ends.
xmsi phi1_b phi1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmsip phi1_b phi1 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmstn swap_x phi1 swap_h VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum pass gate
xmstp swap_x phi1_b swap_h VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum pass gate
xmsyn swap_y swap_x VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmsyp swap_y swap_x VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmskp1 swap_k1 swap_y VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmskp2 swap_x phi1 swap_k1 VDDA sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmskn2 swap_x phi1_b swap_k2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmskn1 swap_k2 swap_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmson swap_r swap_y VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ as the up-shifter output, about 60 fF of bus and steering gates
xmsop swap_r swap_y VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as the up-shifter output

* RESET LATCH, OPEN WHILE PHI2 IS LOW
* rst_r has to fall before phi1e starts the first counted cycle, or the vo clamp, which needs
* rst_r and phi1e together, would close for a moment on the integrator state. So this latch opens
* in the gap between phi2 and phi1, not in phi1. Its enable inverter has a low threshold and a
* slow rise, so the latch opens only once phi2 is well below the thresholds of the switches it
* drives.
xmron rst_open phi2 VSS VSS sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ strong, low threshold and a fast close as phi2 rises
xmrop rst_open phi2 VDDA VDDA sg13_hv_pmos w=0.3u l=12u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ weak and long, opens some 3 ns after phi2 is low
xmrbn rst_open_b rst_open VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmrbp rst_open_b rst_open VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmrtn rst_x rst_open rst_h VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum pass gate
xmrtp rst_x rst_open_b rst_h VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum pass gate
xmryn rst_y rst_x VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmryp rst_y rst_x VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmrkp1 rst_k1 rst_y VDDA VDDA sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmrkp2 rst_x rst_open rst_k1 VDDA sg13_hv_pmos w=0.3u l=0.4u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmrkn2 rst_x rst_open_b rst_k2 VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmrkn1 rst_k2 rst_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ keeper, off while open
xmron2 rst_r rst_y VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic, two gates in the ramp and quantizer
xmrop2 rst_r rst_y VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic

* WIRE ESTIMATES
cw_swap_r swap_r VSS 20f $ wire estimate, across the core and out to the front end
cw_rst_r rst_r VSS 10f $ wire estimate, to the ramp and quantizer
cw_rst_open rst_open VSS 3f $ wire estimate, latch enable
cw_phi1_b phi1_b VSS 3f $ wire estimate, latch enable
.ends retime
