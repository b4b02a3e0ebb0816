* cim_bitcell whose latch inverters have their gates on their own outputs, so nothing is stored
.subckt cim_bitcell WWL WBL WBLB RWL RBL VDD VSS
xpu_q q q VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpu_qb qb qb VDD VDD sg13_lv_pmos w=0.15u l=0.13u
xpd_q q q VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpd_qb qb qb VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xpg_q WBL WWL q VSS sg13_lv_nmos w=0.3u l=0.13u
xpg_qb WBLB WWL qb VSS sg13_lv_nmos w=0.3u l=0.13u
xra RBL RWL stack VSS sg13_lv_nmos w=0.3u l=0.5u
xrd stack q VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends cim_bitcell
