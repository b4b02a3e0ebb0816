* cim_bitcell with the read stack alone and no latch
.subckt cim_bitcell WWL WBL WBLB RWL RBL VDD VSS
X1 RBL RWL stack VSS sg13_lv_nmos w=0.3u l=0.5u
X7 stack q VSS VSS sg13_lv_nmos w=0.3u l=0.5u
.ends cim_bitcell
