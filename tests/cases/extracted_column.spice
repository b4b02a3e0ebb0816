* cim_column, extracted by Magic
* Test case for the wiring reader, written here in the form of Magic's extraction (not an extraction):
* RBL in two pieces with a resistor between them, as an "rc" extraction gives it, VOUT, and all 16 RWL.
* By hand, RBL's total is 2.0 + 3.5 + 7.76 + 0.04 + 3.38 + 0.25 + 0.5 + 1.0 = 18.43 fF; the capacitor
* between the pieces rbl and rbl__1 is no load. VOUT's is 3.38 + 4.0 + 0.85 = 8.23 fF.
.subckt cim_column X_1 X_0 PULSE DIN VOUT VDD VSS
X0 rbl rwl_0 xrow_0_stack VSS sg13_lv_nmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.22u pre_layout=0
X1 rbl__1 rwl_1 xrow_1_stack VSS sg13_lv_nmos ad=0.102p pd=1.28u as=27f ps=0.48u w=0.3u l=0.22u pre_layout=0
X2 rbl VSS cap_cmim l=11.16u w=5.77u
R0 rbl rbl__1 12.5
Cw0 DIN rbl 2.0e-15
Cw1 rbl__1 VSS 3.5e-15
Cw2 rbl wblb 7.76e-15
Cw3 rbl__1 wbl 4.0e-17
Cw4 VOUT rbl 3.38e-15
Cw5 rbl rwl_0 0.25f
Cw6 rbl__1 rwl_1 5e-16
Cw7 PULSE rbl__1 1.0e-15
Cw8 rbl rbl__1 1.0e-17
Cw9 VOUT VSS 4.0e-15
Cw10 VOUT VDD 8.5e-16
Cw11 rwl_0 VSS 4.4e-16
Cw12 rwl_1 VSS 1.9e-16
Cw13 rwl_2 VSS 6.9e-16
Cw14 rwl_3 VSS 6.9e-16
Cw15 rwl_4 VSS 6.9e-16
Cw16 rwl_5 VSS 6.9e-16
Cw17 rwl_6 VSS 6.9e-16
Cw18 rwl_7 VSS 6.9e-16
Cw19 rwl_8 VSS 6.9e-16
Cw20 rwl_9 VSS 6.9e-16
Cw21 rwl_10 VSS 6.9e-16
Cw22 rwl_11 VSS 6.9e-16
Cw23 rwl_12 VSS 6.9e-16
Cw24 rwl_13 VSS 6.9e-16
Cw25 rwl_14 VSS 6.9e-16
Cw26 rwl_15__1 VSS 3.4e-16
Cw27 rwl_15 X_1 3.5e-16
.ends cim_column
