* abstract_cell : two ports on a continuation line, for the LEF tests
.SUBCKT other A B
.ENDS
.SUBCKT abstract_cell
+ X_1 X_0 DOUT
+ VDD VSS
R1 X_1 X_0 1
.ENDS
