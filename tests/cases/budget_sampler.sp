.subckt sampler VDDA VSS na nb vcm vx phi1 phi1e phi2 bs_h swap_h
xcvbe vx bvbe cap_cmim w=5u l=5u
xcdvbe1 vx bdvbe cap_cmim w=5u l=5u
xcdvbe2 vx bdvbe cap_cmim w=5u l=5u
xcdvbe3 vx bdvbe cap_cmim w=5u l=5u
xcdvbe4 vx bdvbe cap_cmim w=5u l=5u
xcdvbe5 vx bdvbe cap_cmim w=5u l=5u
xcdvbe6 vx bdvbe cap_cmim w=5e-6 l=5e-6
xmrst vx phi1e vcm VSS sg13_hv_nmos w=0.68u l=0.45u
.ends sampler
