* junction_extracted.spice : read stack node in the extracted form
.subckt cim_bitcell WWL WBL WBLB RWL RBL VDD VSS
X0 qb q VDD VDD sg13_lv_pmos ad=0.1005p pd=1.34u as=55.5f ps=0.74u w=0.15u l=0.13u pre_layout=0
X1 RBL RWL stack VSS sg13_lv_nmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.5u pre_layout=0
X7 stack q VSS VSS sg13_lv_nmos ad=27f pd=0.48u as=0.102p ps=1.28u w=0.3u l=0.5u pre_layout=0
Cw6 RBL stack 2.22e-18
Cw23 VSS stack 1.08e-18
.ends cim_bitcell
