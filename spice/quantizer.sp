.subckt quantizer VDDA VSS vo vcm phiq rst_h bs_h

* CLOCKED LATCH
xmq0p phiq_b phiq VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmq0n phiq_b phiq VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmtail tail phiq_b VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ on while phiq is high
xmin1 x1 vo tail tail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ offset only shifts vo
xmin2 x2 vcm tail tail sg13_hv_pmos w=2u l=0.5u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmin1
xmlp1 outp outn x1 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ regeneration
xmlp2 outn outp x2 VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xmlp1
xmln1 outp outn VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ regeneration
xmln2 outn outp VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmln1

* PRECHARGE
* Every inner node returns to ground while phiq is low, the tail included, so the input pair ends
* each pulse in the state it began it and the charge that the decision drew from vo is given back
* before vx is released.
xmr0 tail phiq_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum reset, tail would float at a vo-dependent level
xmr1 outp phiq_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum reset
xmr2 outn phiq_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum reset
xmr3 x1 phiq_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum reset
xmr4 x2 phiq_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum reset

* HOLD LATCH, RST_H CLEARS
xms1p hs1 outn VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xms2p hs2 rst_h hs1 VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xms3p bs_h bs_hold hs2 VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xms1n bs_h outn VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xms2n bs_h rst_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xms3n bs_h bs_hold VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmt1p ht1 outp VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt2p bs_hold bs_h ht1 VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmt1n bs_hold outp VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmt2n bs_hold bs_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends quantizer
