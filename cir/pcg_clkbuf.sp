.subckt pcg_clkbuf IN OUT VDDD VSS
XP1 MID IN VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; small to limit crowbar on the slow sinusoidal edge
XN1 MID IN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP2 OUT MID VDDD VDDD sg13_lv_pmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u
XN2 OUT MID VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends pcg_clkbuf
