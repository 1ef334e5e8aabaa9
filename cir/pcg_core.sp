.subckt pcg_core PC PC_B EN RANGE IBIAS VDD VSS
xpair PC PC_B EN VDD VSS pcg_pair
xgyrator PC PC_B IBIAS VDD VSS pcg_gyrator
xrange PC PC_B EN RANGE VDD VSS pcg_range
.ends
