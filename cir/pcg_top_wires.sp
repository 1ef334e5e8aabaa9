.subckt pcg_top_wires PC PC_B VSS
* Undrawn routing from the core to the coil pads and the load, never extracted
xpc PC VSS cap_cmim w=8u l=8u ; 96 fF
xpc_b PC_B VSS cap_cmim w=8u l=8u ; 96 fF
.ends
