.subckt zcd VDDA VSS vx vcm zen phi2 izcd vxhi

* BIAS AND TAIL
xmref izcd izcd VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA reference diode
xmtail tail0 izcd VDDA VDDA sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA tail
xmzen tail zen_b tail0 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input stage on while zen

* INPUT PAIR
xmin1 s1 vx tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, about 1.5 uA each
xmin2 s2 vcm tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmin1
xmcas1 a VSS s1 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate at ground, body effect keeps headroom
xmcas2 b VSS s2 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmcas1

* FIRST STAGE LOAD
xmd1 a a VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small node capacitance
xmd2 b b VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmd1
xmx1 a b VSS VSS sg13_hv_nmos w=0.45u l=0.45u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ cross ratio 0.75 sets the gain near 4
xmx2 b a VSS VSS sg13_hv_nmos w=0.45u l=0.45u as=0.153p ad=0.153p ps=1.58u pd=1.58u $ matches xmx1

* SECOND STAGE
xm21 c a s21 VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ twice the diode, about 1.7 uA
xm22 d b s21 VSS sg13_hv_nmos w=1.2u l=0.45u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xm21
xm2en s21 phi2 VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gain stages only in phi2
xm2d1 c c VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ 1 uA at moderate inversion
xm2d2 d d VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm2d1
xm2x1 c d VDDA VDDA sg13_hv_pmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ cross ratio 0.75
xm2x2 d c VDDA VDDA sg13_hv_pmos w=0.75u l=0.4u as=0.255p ad=0.255p ps=2.18u pd=2.18u $ matches xm2x1

* THIRD STAGE
xm31 e c VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ unity mirror of the second stage
xm32 f d VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ matches xm31
xm3d1 e e VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small node capacitance
xm3d2 f f VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xm3d1
xm3x1 e f VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ cross ratio 0.5, recovers fast from the coarse crossing
xm3x2 f e VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ matches xm3x1

* OUTPUT STAGE
xmop g d VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ push from the second stage
xmon g e VSS VSS sg13_hv_nmos w=0.9u l=0.45u as=0.306p ad=0.306p ps=2.48u pd=2.48u $ pull from the third, ratio balances xmop
xmgrst g phi2_b VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds g low outside phi2

* LOGIC
xmo1p gb g VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmo1n gb g VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmo2p vxhi gb VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmo2n vxhi gb VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmz1p zen_b zen VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmz1n zen_b zen VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmp1p phi2_b phi2 VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmp1n phi2_b phi2 VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends zcd
