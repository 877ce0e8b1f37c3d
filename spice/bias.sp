.subckt bias VDDA VSS pd_h vbp vbpc vcm izcd irc irf

* BETA MULTIPLIER
XM1 vbn vbn VSS VSS sg13_hv_nmos w=20u l=2u as=1e-11 ad=1e-11 ps=4.1e-05 pd=4.1e-05  ; weak inversion at 0.25 uA
XM2 core_gate vbn core_switch VSS sg13_hv_nmos w=160u l=2u as=8e-11 ad=8e-11 ps=0.000321 pd=0.000321  ; 8 x M1
XS2 core_switch pd_l core_source VSS sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; opens in power-down against leakage, below M2 so that it shares no charge with core_gate
XR1 core_source VSS VSS rppd w=0.5e-6 l=448e-6  ; sets 0.25 uA from the 8:1 VGS difference
XM3 core_gate core_gate VDDA VDDA sg13_hv_pmos w=1.5u l=6u as=7.5e-13 ad=7.5e-13 ps=4e-06 pd=4e-06  ; small gate area keeps the loop fast
XM4 vbn core_gate VDDA VDDA sg13_hv_pmos w=1.5u l=6u as=7.5e-13 ad=7.5e-13 ps=4e-06 pd=4e-06  ; matches M3

* START-UP
* start is low after power-down or a supply ramp and lets XMs drive vbn until
* the core conducts. XMk then pulls it high, so the leg draws no current, and it
* is rearmed only by power-down or a supply collapse. XMk conducts while core_gate
* lags a fast VDDA ramp, so XMh holds start low until the core runs and XMsteal
* removes its current. vbn still overshoots by 30 to 60 mV for about 1 us, which
* the slow vbp leg below does not follow.
XMs2 start_supply pd_h VDDA VDDA sg13_hv_pmos w=0.5u l=2u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; off in power-down
XMs vbn start start_supply VDDA sg13_hv_pmos w=0.5u l=25u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; long, injects 1.1 to 1.8 uA, so that vbn overshoots little
XMk start core_gate VDDA VDDA sg13_hv_pmos w=0.5u l=4u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; start rises within about 1 us of the core
XMs3 start_sense VSS start_supply VDDA sg13_hv_pmos w=0.5u l=200u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; about 0.2 uA
XMd start_sense start_sense VSS VSS sg13_hv_nmos w=1u l=1u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; diode
XMsteal start_sense vbn VSS VSS sg13_hv_nmos w=40u l=2u as=2e-11 ad=2e-11 ps=8.1e-05 pd=8.1e-05  ; takes all of XMs3 once the core runs
XMh start start_sense VSS VSS sg13_hv_nmos w=0.5u l=2u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; about 50 nA while the core is off
XMr start pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; rearms start in power-down
XCs start VSS cap_cmim w=5e-6 l=5e-6  ; holds start low during a supply ramp

* FRONTEND GATE BIAS
* The frontend gates on vbp (about 5 pF) are kept outside the multiplier loop,
* which would otherwise settle slowly after start-up. Keep this leg at 0.5 uA.
* vbp then slews from VDDA for about 5 us after release, mostly past the vbn
* overshoot, and the front end stays within 1.35 times its final current. At 1 uA
* it reached 2.1 to 2.5 times its final current at ss_cold and ff with wcs passives.
XS8 vbp pd_l vbp_sink VSS sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; opens in power-down against leakage
XM8 vbp_sink vbn VSS VSS sg13_hv_nmos w=40u l=2u as=2e-11 ad=2e-11 ps=8.1e-05 pd=8.1e-05  ; 0.5 uA
XM9 mirror_drain vbp VDDA VDDA sg13_hv_pmos w=3.15u l=6.3u as=1.575e-12 ad=1.575e-12 ps=7.3e-06 pd=7.3e-06  ; half a frontend unit at 0.5 uA
XM9c vbp vbpc mirror_drain VDDA sg13_hv_pmos w=1.5u l=1u as=7.5e-13 ad=7.5e-13 ps=4e-06 pd=4e-06  ; half a frontend cascode

* CASCODE BIAS
XS5 vbpc pd_l vbpc_sink VSS sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; opens in power-down against leakage
XM5 vbpc_sink vbn VSS VSS sg13_hv_nmos w=20u l=2u as=1e-11 ad=1e-11 ps=4.1e-05 pd=4.1e-05  ; 0.25 uA
XM6 vbpc vbpc VDDA VDDA sg13_hv_pmos w=0.5u l=20u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; long, puts vbpc about 0.55 V below vbp

* COMMON-MODE REFERENCE
* vcm = VBE(Q1) + 2 uA x R2, as XMr1 and XMf run at the same density. The
* follower current is set by vcm/R3 and is mirrored into irf as its VBE/R part.
* The branch runs at 2 uA so that it charges its 2.5 pF of filter capacitors
* within about 4 us of vbp settling. At 0.5 uA vcm took over 20 us at ss_cold.
* XM7 feeds vref directly. With a diode above vref it had 0.10 V left at ss_cold
* and 3.0 V, carried 1.1 uA and moved vcm by 0.4 V/V.
XM7 vref vbp VDDA VDDA sg13_hv_pmos w=12.6u l=6.3u as=6.3e-12 ad=6.3e-12 ps=26.2e-06 pd=26.2e-06  ; 2 uA, uncascoded for headroom
XMr1 vref vref ptat_top VSS sg13_hv_nmos w=12u l=0.5u as=6e-12 ad=6e-12 ps=25e-06 pd=25e-06  ; replica of the follower at twice its current
XR2 ptat_top vbe VSS rppd w=0.5e-6 l=307e-6  ; PTAT drop, 0.32 V at 25 C
XQ1 vbe vbe VSS VSS npn13G2 Nx=1  ; VBE part
XCr vref VSS cap_cmim w=18e-6 l=18e-6  ; ripple filter, first pole
XRf vref vref_filtered VSS rppd w=0.5e-6 l=590e-6  ; ripple filter, second pole with Cb
XCb vref_filtered VSS cap_cmim w=31.6e-6 l=31.6e-6  ; also absorbs the follower gate kick

* CASCODE GATE LEG
* A PMOS follower puts the follower's cascode gate one VSG above vref and returns its
* current to VSS, so it takes neither headroom nor current from the vref branch.
XM7c follower_cascode vbp VDDA VDDA sg13_hv_pmos w=1.575u l=6.3u as=7.9e-13 ad=7.9e-13 ps=4.2e-06 pd=4.2e-06  ; 0.25 uA, an eighth of XM7
XMls VSS vref follower_cascode follower_cascode sg13_hv_pmos w=2u l=1u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; own well, VSG at 0.25 uA sets XMf's drain about 0.5 V above vref
XCx follower_cascode VSS cap_cmim w=9e-6 l=9e-6  ; holds the cascode gate on supply steps, small enough for the leg to charge it in about 1.5 us
XMfc follower_mirror follower_cascode follower_drain VSS sg13_hv_nmos w=6u l=0.5u as=3e-12 ad=3e-12 ps=1.3e-05 pd=1.3e-05  ; keeps VDDA off the follower drain
XMf follower_drain vref_filtered vcm VSS sg13_hv_nmos w=6u l=0.5u as=3e-12 ad=3e-12 ps=1.3e-05 pd=1.3e-05  ; small gate, weak inversion at 1 uA
XR3 vcm VSS VSS rppd w=0.5e-6 l=1960e-6  ; follower load, 1 uA
XCd vcm VSS cap_cmim w=18e-6 l=18e-6  ; small, so a 40 fC step settles in 300 ns

* OUTPUT CURRENTS
XMfp follower_mirror follower_mirror VDDA VDDA sg13_hv_pmos w=6.5u l=4u as=3.25e-12 ad=3.25e-12 ps=1.4e-05 pd=1.4e-05  ; follower current
XMfo irf follower_mirror VDDA VDDA sg13_hv_pmos w=0.5u l=6u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; VBE/R part of irf, 1/13 of the follower
XMpt irf vbp VDDA VDDA sg13_hv_pmos w=0.5u l=15u as=2.5e-13 ad=2.5e-13 ps=2e-06 pd=2e-06  ; PTAT part of irf
XSz izcd pd_l izcd_sink VSS sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; opens in power-down
XMz izcd_sink vbn VSS VSS sg13_hv_nmos w=81u l=2u as=4.05e-11 ad=4.05e-11 ps=0.000163 pd=0.000163  ; 1 uA at typical
XSc irc pd_l irc_sink VSS sg13_hv_nmos w=2u l=0.5u as=1e-12 ad=1e-12 ps=5e-06 pd=5e-06  ; opens in power-down
XMc irc_sink vbn VSS VSS sg13_hv_nmos w=81u l=2u as=4.05e-11 ad=4.05e-11 ps=0.000163 pd=0.000163  ; 1 uA at typical

* POWER-DOWN
XMipd pd_l pd_h VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; inverter
XMind pd_l pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; inverter
XMpu1 vbp pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpu2 vbpc pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpu3 follower_mirror pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpu4 core_gate pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpd1 vbn pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpd2 vref pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpd3 vcm pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
XMpd4 follower_cascode pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small switch
.ends bias
