.subckt frontend VDDA VSS vbp vbpc pd_h swap_h na nb

* SWAP AND POWER-DOWN CONTROL
XMipd pd_l pd_h VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small inverter
XMind pd_l pd_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small inverter
XMisp swap_l swap_h VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small inverter
XMisn swap_l swap_h VSS VSS sg13_hv_nmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; small inverter
XMpu1 vbp pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; units off in power-down
XMpu2 vbpc pd_l VDDA VDDA sg13_hv_pmos w=1u l=0.5u as=5e-13 ad=5e-13 ps=3e-06 pd=3e-06  ; units off in power-down

* CURRENT UNITS
* Unit 0 gives I_L, and units 1 to 31 are the fingers of one device giving I_H. The kit draws a
* device's threshold mismatch over its whole area, so the 31 fingers spread as 31 separate units
* would, and the transient runs with 60 fewer PSP instances.
XMu0 unit0 vbp VDDA VDDA sg13_hv_pmos w=6.3u l=6.3u ng=1 as=3.15e-12 ad=3.15e-12 ps=1.36e-05 pd=1.36e-05  ; 40 um2 at W/L = 1 for matching
XMc0 low_current vbpc unit0 VDDA sg13_hv_pmos w=3u l=1u ng=1 as=1.5e-12 ad=1.5e-12 ps=7e-06 pd=7e-06  ; cascode
XMuh unith vbp VDDA VDDA sg13_hv_pmos w=195.3u l=6.3u ng=31 as=97.65e-12 ad=97.65e-12 ps=421.6e-06 pd=421.6e-06  ; 31 units of 6.3 x 6.3 um
XMch high_current vbpc unith VDDA sg13_hv_pmos w=93u l=1u ng=31 as=46.5e-12 ad=46.5e-12 ps=217e-06 pd=217e-06  ; 31 cascodes of 3 x 1 um

* STEERING
XMha na swap_h high_current VDDA sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-06 pd=9e-06  ; 31 uA to QA while swap_h is low
XMhb nb swap_l high_current VDDA sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-06 pd=9e-06  ; 31 uA to QB while swap_h is high
XMla na swap_l low_current VDDA sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-06 pd=9e-06  ; as XMha
XMlb nb swap_h low_current VDDA sg13_hv_pmos w=4u l=0.5u as=2e-12 ad=2e-12 ps=9e-06 pd=9e-06  ; as XMha

* POWER-DOWN CLAMPS
* A diode-connected npn13G2 with no current leaves its node held by nothing but gmin, and
* ngspice then stops with "timestep too small"; both nodes are held at VSS in power-down.
XMpda na pd_h VSS VSS sg13_hv_nmos w=0.6u l=1u as=2e-13 ad=2e-13 ps=1.9e-06 pd=1.9e-06  ; weak, off in operation
XMpdb nb pd_h VSS VSS sg13_hv_nmos w=0.6u l=1u as=2e-13 ad=2e-13 ps=1.9e-06 pd=1.9e-06  ; as XMpda

* SENSING PAIR
XQA na na VSS VSS npn13G2 Nx=8  ; low density, so emitter resistance and self-heating add under 0.1 mV to dVBE
XQB nb nb VSS VSS npn13G2 Nx=8  ; as QA
XCda na VSS cap_cmim w=25.8u l=25.8u  ; 1 pF, softens the sampler's charge steps on the diode node
XCdb nb VSS cap_cmim w=25.8u l=25.8u  ; as XCda
Cwa na VSS 30f  ; wire estimate
Cwb nb VSS 30f  ; wire estimate
.ends frontend
