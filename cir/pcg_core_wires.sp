.subckt pcg_core_wires PC PC_B VSS
* Routing inside the drawn core, about 250 um of wide Metal5 a phase, until it is extracted
xpc PC VSS cap_cmim w=7.5u l=7.5u ; 84 fF
xpc_b PC_B VSS cap_cmim w=7.5u l=7.5u ; 84 fF
.ends
