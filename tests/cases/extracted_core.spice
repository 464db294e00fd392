* small extracted cell, in the form that Magic's extraction takes here
.subckt cell tank gate bias vss
X1 tank gate tank tank sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u pre_layout=0 rfmode=1
X2 bias bias vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
X3 tank vss cap_cmim l=50u w=50u
X4 bias vss vss rppd l=0.5u w=10u b=0
X5 tank gate tank tank sg13_hv_pmos ad=1.36p pd=8.68u as=0 ps=0 w=4u l=0.4u pre_layout=0 rfmode=1
X6 tank gate tank tank sg13_hv_pmos ad=1.36p pd=8.68u as=4.08p ps=17.36u w=4u l=0.4u pre_layout=0 rfmode=1
X7 tank vss tank tank sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u pre_layout=0 rfmode=1
X8 tank gate tank tank sg13_hv_pmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.4u pre_layout=0 rfmode=1
X9 bias bias vss vss sg13_lv_nmos ad=0.475p pd=2.88u as=0.475p ps=2.88u w=2.5u l=0.5u pre_layout=0
Cw0 tank vss 4.7e-15
.ends
