* a garbled netlist
XX this line is not a device
.subckt cim_bitcel WWL
