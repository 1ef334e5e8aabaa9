.subckt pcg_top PC PC_B EN RANGE CODE0 CODE1 CODE2 CODE3 IREF DIN_A DIN_B DOUT_A DOUT_B CLK CLK_B VDD VDDD VCC VSS
xgen PC PC_B EN RANGE CODE0 CODE1 CODE2 CODE3 IREF VDD VSS pcg_gen
xcoil PC PC_B pcg_coil
xload PC PC_B DIN_A DIN_B DOUT_A DOUT_B CLK CLK_B VDDD VCC VSS pcg_load
xwires PC PC_B VSS pcg_top_wires
.ends
