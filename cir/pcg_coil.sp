.subckt pcg_coil PC PC_B
L1 PC MID 30n
R1 MID PC_B 11 tc1=0.0039 ; thick aluminium, referred to the default tnom of 27 C
.ends pcg_coil
