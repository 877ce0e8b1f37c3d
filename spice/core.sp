.subckt core VDDA VSS na nb vcm izcd irc irf phi1 phi1e phi2 phiq preset zen rst_h swap_h bs_h swap_r

* RETIMED CONTROLS
* swap_h and rst_h change a few ns after the clock edge, inside the tail of phi2. Every block of
* the core, and the front end through swap_r, takes them only after phi2 has ended.
xretime VDDA VSS phi1 phi2 swap_h rst_h swap_r rst_r retime

xsampler VDDA VSS na nb vcm vx phi1 phi1e phi2 bs_h swap_r sampler

* INTEGRATING CAPACITOR
xci1 vx vo cap_cmim w=5.11u l=5.11u ; C_I = 2 Cu, so a one moves vo by VBE/2
xci2 vx vo cap_cmim w=5.11u l=5.11u ; second unit of C_I

xzcd VDDA VSS vx vcm zen phi1e swap_r izcd vxhi zcd
xramp VDDA VSS vo vcm phi1e phi2 preset rst_r vxhi irc irf ramp
xquant VDDA VSS vo vcm phiq rst_r bs_h quantizer

* WIRE ESTIMATES
cwvx vx VSS 8f ; wire estimate, vx across the capacitor array
cwvo vo VSS 6f ; wire estimate, vo to ramp and quantizer

.ends core
