.subckt zcd VDDA VSS vx vcm zen phi1e swap_h izcd vxhi

* BIAS AND TAIL
xmref izcd izcd VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 1 uA reference diode
xmtail tail0 izcd VDDA VDDA sg13_hv_pmos w=6u l=2u as=2.04p ad=2.04p ps=12.68u pd=12.68u $ 3 uA tail
xmzen tail zen_b tail0 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ input stage on while zen

* INPUT CHOPPER
* swap_h exchanges vx and vcm at the pair, so the offset of every stage changes sign with the
* BJT swap, and the XOR at the output restores the polarity of vxhi. swap_h is static within each
* half, so the switches put no signal-dependent charge on vx.
xmsa inp swap_b vx VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ passes 1 V at a 3.3 V gate, 50 ps into the pair
xmsb inn swap_b vcm VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmsa
xmsc inp swap_h vcm VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmsa
xmsd inn swap_h vx VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xmsa

* INPUT PAIR
xmin1 s1 inp tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ weak inversion, about 1.5 uA each
xmin2 s2 inn tail tail sg13_hv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ matches xmin1
xmcas1 a VSS s1 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ gate at ground, body effect keeps headroom
xmcas2 b VSS s2 VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ matches xmcas1

* FIRST STAGE LOAD
* The cross-coupled pair is held to half of the diode. At 0.75 a mismatch sample could latch,
* which shows as hysteresis that chopping does not remove. The load mismatch steers the input
* pair at the trip point, and the delay at the fine slope then grows with temperature, which the
* trim does not remove. Longer loads would match better but cost coarse delay.
xmd1 a a VSS VSS sg13_hv_nmos w=1.16u l=0.65u as=0.394p ad=0.394p ps=3.0u pd=3.0u $ twice the area of the first cut at the same W/L, for matching
xmd2 b b VSS VSS sg13_hv_nmos w=1.16u l=0.65u as=0.394p ad=0.394p ps=3.0u pd=3.0u $ matches xmd1
xmx1 a b VSS VSS sg13_hv_nmos w=0.58u l=0.65u as=0.197p ad=0.197p ps=1.84u pd=1.84u $ cross ratio 0.5, gain 2
xmx2 b a VSS VSS sg13_hv_nmos w=0.58u l=0.65u as=0.197p ad=0.197p ps=1.84u pd=1.84u $ matches xmx1

* SECOND STAGE
xm21 c a s21 VSS sg13_hv_nmos w=1.6u l=0.45u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ twice the diode, about 2 uA
xm22 d b s21 VSS sg13_hv_nmos w=1.6u l=0.45u as=0.544p ad=0.544p ps=3.88u pd=3.88u $ matches xm21
xm2en s21 phi1e_b VSS VSS sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ gain stages on from the end of phi1e to the next phi1
xm2d1 c c VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ moderate inversion
xm2d2 d d VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ matches xm2d1
xm2x1 c d VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ cross ratio 0.5
xm2x2 d c VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ matches xm2x1

* THIRD STAGE
xm31 e c VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ unity mirror of the second stage
xm3d1 e e VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ small node capacitance

* OUTPUT STAGE
* xmon against xmop sets the systematic offset, which the chopper cancels. Their drains sit far
* from their diodes, so the ratio is set by simulation rather than by the mirror ratios.
xmop g d VDDA VDDA sg13_hv_pmos w=2.4u l=0.4u as=0.816p ad=0.816p ps=5.48u pd=5.48u $ twice the second-stage diode
xmon g e VSS VSS sg13_hv_nmos w=0.86u l=0.45u as=0.292p ad=0.292p ps=2.4u pd=2.4u $ balances xmop at 25 C, within 1 mV from -40 to 125 C
xmgn g phi1e swap_h VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ holds g at swap_h in phi1e, so vxhi rests low
xmgp g phi1e_b swap_h VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum switch

* OUTPUT XOR
* vxhi is gb inverted with swap_h low and gb passed with swap_h high.
xmo1p gb g VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmo1n gb g VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmxp1 xp swap_h VDDA VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked pair, twice minimum
xmxp2 vxhi gb xp VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stacked pair, twice minimum
xmxn2 vxhi gb xn VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, twice minimum
xmxn1 xn swap_b VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ stacked pair, twice minimum
xmpn vxhi swap_h gb VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ pass gate, as the stack
xmpp vxhi swap_b gb VDDA sg13_hv_pmos w=1.2u l=0.4u as=0.408p ad=0.408p ps=3.08u pd=3.08u $ pass gate, as the stack

* INVERTERS
xmz1p zen_b zen VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmz1n zen_b zen VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmp1p phi1e_b phi1e VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmp1n phi1e_b phi1e VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic
xmw1p swap_b swap_h VDDA VDDA sg13_hv_pmos w=0.6u l=0.4u as=0.204p ad=0.204p ps=1.88u pd=1.88u $ minimum logic
xmw1n swap_b swap_h VSS VSS sg13_hv_nmos w=0.3u l=0.45u as=0.102p ad=0.102p ps=1.28u pd=1.28u $ minimum logic

.ends zcd
