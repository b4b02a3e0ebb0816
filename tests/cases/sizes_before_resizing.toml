# ==============================================================================
# sizes_before_resizing.toml : test case, the sizes as they stood before the column was re-sized
# ==============================================================================
# Written here for the periphery and RWL driver placement tests, whose just-past cases were worked out
# for this table (switch of 10.5 um in 9 fingers, precharge 3.0 um, driver 1.1/0.45/0.4/0.6 um). Copied
# from design/sizes.toml of commit a24940a, with its C_S given in fF as the [column] table now takes it.

[PU]
w = 0.15
l = 0.13

[PD]
w = 0.30
l = 0.13

[PG]
w = 0.30
l = 0.13

[RD]
w = 0.30
l = 0.69

[RA]
w = 0.30
l = 0.22

[column]
t_pulse_ps      = 150
cs_ff           = 146.99
rbl_cs_ff       = 97.99
switch_n_w      = 10.5
switch_p_w      = 10.5
switch_l        = 0.13
switch_fingers  = 9
driver_nand_n_w = 1.1
driver_nand_p_w = 0.45
driver_inv_n_w  = 0.4
driver_inv_p_w  = 0.6
driver_l        = 0.13
precharge_w     = 3.0
precharge_l     = 0.13
write_n_w       = 1.0
write_p_w       = 1.0
sense_n_w       = 0.3
sense_p_w       = 0.6
