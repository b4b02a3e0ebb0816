* cim_column, extracted by Magic
* Test case of the wiring command, written by tests/cases/make_rc_column_case.py in the form of Magic's
* "rc" extraction (not an extraction). Each net is a ladder: port (or plate) R_p to trunk node 0, R_t
* between trunk nodes i and i + 1, and R_b from trunk node i to row i's node. By hand, the transfer
* resistance between rows i < j is R_p + i R_t, largest for rows 14 and 15: VSS 1.0 + 14 x 0.25 = 4.5,
* VDD 0.5 + 14 x 0.125 = 2.25, RBL 0.75 + 14 x 0.2 = 3.55 ohm; PULSE to row i is R_p + i R_t + R_b,
* 5.0 ohm to row 0 and 3.0 + 15 x 1.5 + 2.0 = 27.5 ohm to row 15.
.subckt cim_column X_15 X_14 X_13 X_12 X_11 X_10 X_9 X_8 X_7 X_6 X_5 X_4 X_3 X_2 X_1 X_0 PULSE VOUT VDD VSS
X0 rbl__d0 rwl_0 xrow_0_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X1 xrow_0_stack xrow_0_q VSS__s0 VSS sg13_lv_nmos w=0.3u l=0.67u
X2 rwl_0 xdriver_0_rwl_n VDD__s0 VDD sg13_lv_pmos w=0.55u l=0.13u
X3 xdriver_0_rwl_n PULSE__g0 VDD__s0 VDD sg13_lv_pmos w=0.5u l=0.13u
X4 rbl__d1 rwl_1 xrow_1_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X5 xrow_1_stack xrow_1_q VSS__s1 VSS sg13_lv_nmos w=0.3u l=0.67u
X6 rwl_1 xdriver_1_rwl_n VDD__s1 VDD sg13_lv_pmos w=0.55u l=0.13u
X7 xdriver_1_rwl_n PULSE__g1 VDD__s1 VDD sg13_lv_pmos w=0.5u l=0.13u
X8 rbl__d2 rwl_2 xrow_2_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X9 xrow_2_stack xrow_2_q VSS__s2 VSS sg13_lv_nmos w=0.3u l=0.67u
X10 rwl_2 xdriver_2_rwl_n VDD__s2 VDD sg13_lv_pmos w=0.55u l=0.13u
X11 xdriver_2_rwl_n PULSE__g2 VDD__s2 VDD sg13_lv_pmos w=0.5u l=0.13u
X12 rbl__d3 rwl_3 xrow_3_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X13 xrow_3_stack xrow_3_q VSS__s3 VSS sg13_lv_nmos w=0.3u l=0.67u
X14 rwl_3 xdriver_3_rwl_n VDD__s3 VDD sg13_lv_pmos w=0.55u l=0.13u
X15 xdriver_3_rwl_n PULSE__g3 VDD__s3 VDD sg13_lv_pmos w=0.5u l=0.13u
X16 rbl__d4 rwl_4 xrow_4_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X17 xrow_4_stack xrow_4_q VSS__s4 VSS sg13_lv_nmos w=0.3u l=0.67u
X18 rwl_4 xdriver_4_rwl_n VDD__s4 VDD sg13_lv_pmos w=0.55u l=0.13u
X19 xdriver_4_rwl_n PULSE__g4 VDD__s4 VDD sg13_lv_pmos w=0.5u l=0.13u
X20 rbl__d5 rwl_5 xrow_5_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X21 xrow_5_stack xrow_5_q VSS__s5 VSS sg13_lv_nmos w=0.3u l=0.67u
X22 rwl_5 xdriver_5_rwl_n VDD__s5 VDD sg13_lv_pmos w=0.55u l=0.13u
X23 xdriver_5_rwl_n PULSE__g5 VDD__s5 VDD sg13_lv_pmos w=0.5u l=0.13u
X24 rbl__d6 rwl_6 xrow_6_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X25 xrow_6_stack xrow_6_q VSS__s6 VSS sg13_lv_nmos w=0.3u l=0.67u
X26 rwl_6 xdriver_6_rwl_n VDD__s6 VDD sg13_lv_pmos w=0.55u l=0.13u
X27 xdriver_6_rwl_n PULSE__g6 VDD__s6 VDD sg13_lv_pmos w=0.5u l=0.13u
X28 rbl__d7 rwl_7 xrow_7_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X29 xrow_7_stack xrow_7_q VSS__s7 VSS sg13_lv_nmos w=0.3u l=0.67u
X30 rwl_7 xdriver_7_rwl_n VDD__s7 VDD sg13_lv_pmos w=0.55u l=0.13u
X31 xdriver_7_rwl_n PULSE__g7 VDD__s7 VDD sg13_lv_pmos w=0.5u l=0.13u
X32 rbl__d8 rwl_8 xrow_8_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X33 xrow_8_stack xrow_8_q VSS__s8 VSS sg13_lv_nmos w=0.3u l=0.67u
X34 rwl_8 xdriver_8_rwl_n VDD__s8 VDD sg13_lv_pmos w=0.55u l=0.13u
X35 xdriver_8_rwl_n PULSE__g8 VDD__s8 VDD sg13_lv_pmos w=0.5u l=0.13u
X36 rbl__d9 rwl_9 xrow_9_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X37 xrow_9_stack xrow_9_q VSS__s9 VSS sg13_lv_nmos w=0.3u l=0.67u
X38 rwl_9 xdriver_9_rwl_n VDD__s9 VDD sg13_lv_pmos w=0.55u l=0.13u
X39 xdriver_9_rwl_n PULSE__g9 VDD__s9 VDD sg13_lv_pmos w=0.5u l=0.13u
X40 rbl__d10 rwl_10 xrow_10_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X41 xrow_10_stack xrow_10_q VSS__s10 VSS sg13_lv_nmos w=0.3u l=0.67u
X42 rwl_10 xdriver_10_rwl_n VDD__s10 VDD sg13_lv_pmos w=0.55u l=0.13u
X43 xdriver_10_rwl_n PULSE__g10 VDD__s10 VDD sg13_lv_pmos w=0.5u l=0.13u
X44 rbl__d11 rwl_11 xrow_11_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X45 xrow_11_stack xrow_11_q VSS__s11 VSS sg13_lv_nmos w=0.3u l=0.67u
X46 rwl_11 xdriver_11_rwl_n VDD__s11 VDD sg13_lv_pmos w=0.55u l=0.13u
X47 xdriver_11_rwl_n PULSE__g11 VDD__s11 VDD sg13_lv_pmos w=0.5u l=0.13u
X48 rbl__d12 rwl_12 xrow_12_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X49 xrow_12_stack xrow_12_q VSS__s12 VSS sg13_lv_nmos w=0.3u l=0.67u
X50 rwl_12 xdriver_12_rwl_n VDD__s12 VDD sg13_lv_pmos w=0.55u l=0.13u
X51 xdriver_12_rwl_n PULSE__g12 VDD__s12 VDD sg13_lv_pmos w=0.5u l=0.13u
X52 rbl__d13 rwl_13 xrow_13_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X53 xrow_13_stack xrow_13_q VSS__s13 VSS sg13_lv_nmos w=0.3u l=0.67u
X54 rwl_13 xdriver_13_rwl_n VDD__s13 VDD sg13_lv_pmos w=0.55u l=0.13u
X55 xdriver_13_rwl_n PULSE__g13 VDD__s13 VDD sg13_lv_pmos w=0.5u l=0.13u
X56 rbl__d14 rwl_14 xrow_14_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X57 xrow_14_stack xrow_14_q VSS__s14 VSS sg13_lv_nmos w=0.3u l=0.67u
X58 rwl_14 xdriver_14_rwl_n VDD__s14 VDD sg13_lv_pmos w=0.55u l=0.13u
X59 xdriver_14_rwl_n PULSE__g14 VDD__s14 VDD sg13_lv_pmos w=0.5u l=0.13u
X60 rbl__d15 rwl_15 xrow_15_stack VSS sg13_lv_nmos w=0.3u l=0.24u
X61 xrow_15_stack xrow_15_q VSS__s15 VSS sg13_lv_nmos w=0.3u l=0.67u
X62 rwl_15 xdriver_15_rwl_n VDD__s15 VDD sg13_lv_pmos w=0.55u l=0.13u
X63 xdriver_15_rwl_n PULSE__g15 VDD__s15 VDD sg13_lv_pmos w=0.5u l=0.13u
X64 rbl__plate VSS cap_cmim l=10.54u w=5.77u
Rsp VSS VSS__t0 1.0
Rsb0 VSS__t0 VSS__s0 10.0
Rst1 VSS__t0 VSS__t1 0.25
Rsb1 VSS__t1 VSS__s1 10.0
Rst2 VSS__t1 VSS__t2 0.25
Rsb2 VSS__t2 VSS__s2 10.0
Rst3 VSS__t2 VSS__t3 0.25
Rsb3 VSS__t3 VSS__s3 10.0
Rst4 VSS__t3 VSS__t4 0.25
Rsb4 VSS__t4 VSS__s4 10.0
Rst5 VSS__t4 VSS__t5 0.25
Rsb5 VSS__t5 VSS__s5 10.0
Rst6 VSS__t5 VSS__t6 0.25
Rsb6 VSS__t6 VSS__s6 10.0
Rst7 VSS__t6 VSS__t7 0.25
Rsb7 VSS__t7 VSS__s7 10.0
Rst8 VSS__t7 VSS__t8 0.25
Rsb8 VSS__t8 VSS__s8 10.0
Rst9 VSS__t8 VSS__t9 0.25
Rsb9 VSS__t9 VSS__s9 10.0
Rst10 VSS__t9 VSS__t10 0.25
Rsb10 VSS__t10 VSS__s10 10.0
Rst11 VSS__t10 VSS__t11 0.25
Rsb11 VSS__t11 VSS__s11 10.0
Rst12 VSS__t11 VSS__t12 0.25
Rsb12 VSS__t12 VSS__s12 10.0
Rst13 VSS__t12 VSS__t13 0.25
Rsb13 VSS__t13 VSS__s13 10.0
Rst14 VSS__t13 VSS__t14 0.25
Rsb14 VSS__t14 VSS__s14 10.0
Rst15 VSS__t14 VSS__t15 0.25
Rsb15 VSS__t15 VSS__s15 10.0
Rdp VDD VDD__t0 0.5
Rdb0 VDD__t0 VDD__s0 8.0
Rdt1 VDD__t0 VDD__t1 0.125
Rdb1 VDD__t1 VDD__s1 8.0
Rdt2 VDD__t1 VDD__t2 0.125
Rdb2 VDD__t2 VDD__s2 8.0
Rdt3 VDD__t2 VDD__t3 0.125
Rdb3 VDD__t3 VDD__s3 8.0
Rdt4 VDD__t3 VDD__t4 0.125
Rdb4 VDD__t4 VDD__s4 8.0
Rdt5 VDD__t4 VDD__t5 0.125
Rdb5 VDD__t5 VDD__s5 8.0
Rdt6 VDD__t5 VDD__t6 0.125
Rdb6 VDD__t6 VDD__s6 8.0
Rdt7 VDD__t6 VDD__t7 0.125
Rdb7 VDD__t7 VDD__s7 8.0
Rdt8 VDD__t7 VDD__t8 0.125
Rdb8 VDD__t8 VDD__s8 8.0
Rdt9 VDD__t8 VDD__t9 0.125
Rdb9 VDD__t9 VDD__s9 8.0
Rdt10 VDD__t9 VDD__t10 0.125
Rdb10 VDD__t10 VDD__s10 8.0
Rdt11 VDD__t10 VDD__t11 0.125
Rdb11 VDD__t11 VDD__s11 8.0
Rdt12 VDD__t11 VDD__t12 0.125
Rdb12 VDD__t12 VDD__s12 8.0
Rdt13 VDD__t12 VDD__t13 0.125
Rdb13 VDD__t13 VDD__s13 8.0
Rdt14 VDD__t13 VDD__t14 0.125
Rdb14 VDD__t14 VDD__s14 8.0
Rdt15 VDD__t14 VDD__t15 0.125
Rdb15 VDD__t15 VDD__s15 8.0
Rrp rbl__plate rbl__t0 0.75
Rrb0 rbl__t0 rbl__d0 20.0
Rrt1 rbl__t0 rbl__t1 0.2
Rrb1 rbl__t1 rbl__d1 20.0
Rrt2 rbl__t1 rbl__t2 0.2
Rrb2 rbl__t2 rbl__d2 20.0
Rrt3 rbl__t2 rbl__t3 0.2
Rrb3 rbl__t3 rbl__d3 20.0
Rrt4 rbl__t3 rbl__t4 0.2
Rrb4 rbl__t4 rbl__d4 20.0
Rrt5 rbl__t4 rbl__t5 0.2
Rrb5 rbl__t5 rbl__d5 20.0
Rrt6 rbl__t5 rbl__t6 0.2
Rrb6 rbl__t6 rbl__d6 20.0
Rrt7 rbl__t6 rbl__t7 0.2
Rrb7 rbl__t7 rbl__d7 20.0
Rrt8 rbl__t7 rbl__t8 0.2
Rrb8 rbl__t8 rbl__d8 20.0
Rrt9 rbl__t8 rbl__t9 0.2
Rrb9 rbl__t9 rbl__d9 20.0
Rrt10 rbl__t9 rbl__t10 0.2
Rrb10 rbl__t10 rbl__d10 20.0
Rrt11 rbl__t10 rbl__t11 0.2
Rrb11 rbl__t11 rbl__d11 20.0
Rrt12 rbl__t11 rbl__t12 0.2
Rrb12 rbl__t12 rbl__d12 20.0
Rrt13 rbl__t12 rbl__t13 0.2
Rrb13 rbl__t13 rbl__d13 20.0
Rrt14 rbl__t13 rbl__t14 0.2
Rrb14 rbl__t14 rbl__d14 20.0
Rrt15 rbl__t14 rbl__t15 0.2
Rrb15 rbl__t15 rbl__d15 20.0
Rgp PULSE PULSE__t0 3.0
Rgb0 PULSE__t0 PULSE__g0 2.0
Rgt1 PULSE__t0 PULSE__t1 1.5
Rgb1 PULSE__t1 PULSE__g1 2.0
Rgt2 PULSE__t1 PULSE__t2 1.5
Rgb2 PULSE__t2 PULSE__g2 2.0
Rgt3 PULSE__t2 PULSE__t3 1.5
Rgb3 PULSE__t3 PULSE__g3 2.0
Rgt4 PULSE__t3 PULSE__t4 1.5
Rgb4 PULSE__t4 PULSE__g4 2.0
Rgt5 PULSE__t4 PULSE__t5 1.5
Rgb5 PULSE__t5 PULSE__g5 2.0
Rgt6 PULSE__t5 PULSE__t6 1.5
Rgb6 PULSE__t6 PULSE__g6 2.0
Rgt7 PULSE__t6 PULSE__t7 1.5
Rgb7 PULSE__t7 PULSE__g7 2.0
Rgt8 PULSE__t7 PULSE__t8 1.5
Rgb8 PULSE__t8 PULSE__g8 2.0
Rgt9 PULSE__t8 PULSE__t9 1.5
Rgb9 PULSE__t9 PULSE__g9 2.0
Rgt10 PULSE__t9 PULSE__t10 1.5
Rgb10 PULSE__t10 PULSE__g10 2.0
Rgt11 PULSE__t10 PULSE__t11 1.5
Rgb11 PULSE__t11 PULSE__g11 2.0
Rgt12 PULSE__t11 PULSE__t12 1.5
Rgb12 PULSE__t12 PULSE__g12 2.0
Rgt13 PULSE__t12 PULSE__t13 1.5
Rgb13 PULSE__t13 PULSE__g13 2.0
Rgt14 PULSE__t13 PULSE__t14 1.5
Rgb14 PULSE__t14 PULSE__g14 2.0
Rgt15 PULSE__t14 PULSE__t15 1.5
Rgb15 PULSE__t15 PULSE__g15 2.0
Cw0 rbl__t0 VSS 2.0e-14
Cw1 VOUT VSS 8.0e-15
Cw2 rbl__t3 VOUT 3.0e-15
Cw3 rbl__t5 wblb 7.0e-15
Cw4 rbl__t7 wbl 4.0e-17
Cw5 rwl_0 VSS 6.9e-16
Cw6 rwl_1 VSS 6.9e-16
Cw7 rwl_2 VSS 6.9e-16
Cw8 rwl_3 VSS 6.9e-16
Cw9 rwl_4 VSS 6.9e-16
Cw10 rwl_5 VSS 6.9e-16
Cw11 rwl_6 VSS 6.9e-16
Cw12 rwl_7 VSS 6.9e-16
Cw13 rwl_8 VSS 6.9e-16
Cw14 rwl_9 VSS 6.9e-16
Cw15 rwl_10 VSS 6.9e-16
Cw16 rwl_11 VSS 6.9e-16
Cw17 rwl_12 VSS 6.9e-16
Cw18 rwl_13 VSS 6.9e-16
Cw19 rwl_14 VSS 6.9e-16
Cw20 rwl_15 VSS 6.9e-16
.ends cim_column
