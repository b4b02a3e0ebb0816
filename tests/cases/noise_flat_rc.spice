* cim_bitcell in the flat form of signoff extract with "rc": the storage nets in pieces NET__N
.subckt cim_bitcell WWL WBL WBLB RWL RBL VDD VSS
X0 qb q__1 VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 RBL RWL stack VSS sg13_lv_nmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.5u pre_layout=0
X2 VSS qb__2 q VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X3 qb__1 q VSS VSS sg13_lv_nmos ad=57f pd=0.68u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X4 WBLB WWL qb__1 VSS sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0
X5 q__2 WWL WBL VSS sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0
X6 VDD qb q__2 VDD sg13_lv_pmos ad=55.5f pd=0.74u as=0.1005p ps=1.34u w=0.15u l=0.13u pre_layout=0
X7 stack q__1 VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
R0 q q__1 12.5
R1 q q__2 8.1
R2 qb qb__1 10.2
R3 qb qb__2 9.9
Cw0 q VSS 3.8e-16
Cw1 qb VSS 2.0e-16
.ends cim_bitcell
