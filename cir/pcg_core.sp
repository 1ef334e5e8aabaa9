.subckt pcg_core PC PC_B EN RANGE IBIAS IPAIR IGYR VDD VSS
xpair PC PC_B EN IPAIR VDD VSS pcg_pair
xgyrator PC PC_B IBIAS IGYR ENG EN VDD VSS pcg_gyrator
xdetect PC PC_B EN ENG VDD VSS pcg_detect
xrange PC PC_B EN RANGE VDD VSS pcg_range
.ends
