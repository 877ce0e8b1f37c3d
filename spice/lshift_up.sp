.subckt lshift_up VDDA VDD VSS in out

* INPUT INVERTER
xmn0 inb in VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives one pull-down gate
xmp0 inb in VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u      $ balanced edges

* CROSS-COUPLED STAGE
xmn1 xb in VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ overpowers the pmos at 1.08 V gate drive
xmn2 x inb VSS VSS sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u      $ overpowers the pmos at 1.08 V gate drive
xmp1 xb x VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak and long for the ratio at 3.6 V
xmp2 x xb VDDA VDDA sg13_hv_pmos w=0.3u l=1.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ weak and long for the ratio at 3.6 V

* OUTPUT INVERTER
xmn3 out xb VSS VSS sg13_hv_nmos w=0.6u l=0.45u as=0.204p ad=0.204p ps=1.88u pd=1.88u   $ about 40 fF in 1 ns
xmp3 out xb VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u    $ about 40 fF in 1 ns
.ends
