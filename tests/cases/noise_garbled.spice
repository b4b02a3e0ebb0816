* a garbled netlist, written by hand
XX this line is not a device
.subckt cim_bitcel WWL
