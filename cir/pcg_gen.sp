.subckt pcg_gen PC PC_B EN RANGE CODE0 CODE1 CODE2 CODE3 IREF VDD VSS
xcore PC PC_B EN RANGE IBIAS IPAIR IGYR VDD VSS pcg_core
xdac IREF CODE0 CODE1 CODE2 CODE3 EN IBIAS IPAIR IGYR VDD VSS pcg_dac
.ends
