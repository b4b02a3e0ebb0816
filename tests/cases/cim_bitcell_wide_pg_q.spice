* cim_bitcell with the write access device on Q widened to 5 um
.subckt cim_bitcell WWL WBL WBLB RWL RBL VDD VSS
xpu_q q qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpu_qb qb q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpd_q q qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd_qb qb q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpg_q WBL WWL q VSS sg13_lv_nmos w=5u l=0.13u
xpg_qb WBLB WWL qb VSS sg13_lv_nmos w=0.3u l=0.13u
xra RBL RWL stack VSS sg13_lv_nmos w=0.3u l=0.5u
xrd stack q VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends cim_bitcell
