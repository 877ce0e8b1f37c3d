.subckt lshift_down VDDA VDD VSS in out

* HV INPUT INVERTER ON VDD
xmn1 xb in VSS VSS sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u    $ gate sees VDDA
xmp1 xb in VDD VDD sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u      $ only 1.08 V of gate drive at worst

* OUTPUT INVERTER
xmn2 out xb VSS VSS sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives one stdcell input
xmp2 out xb VDD VDD sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ balanced edges
.ends
