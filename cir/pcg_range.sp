.subckt pcg_range PC PC_B EN RANGE VDD VSS

* RANGE CAPACITORS
XC1 PC SW_A cap_cmim w=23u l=23u ; 0.8 pF, adds 14% to the tank so the two ranges overlap at tt
XC2 PC_B SW_B cap_cmim w=23u l=23u

* SWITCH
XN1 SW_A RANGE SW_B VSS sg13_lv_nmos w=50u l=0.13u ng=10 as=9.92p ad=9.12p ps=61.4u pd=53.8u ; about 14 ohm on, Q near 100 at 540 MHz

* TERMINAL BIAS
* The off terminals sit at mid-rail because at VSS their coupled swing would go 0.5 V below it and forward-bias the junctions.
XP1 TOP RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; opens the divider in the low range
XR1 TOP MID VSS rhigh w=0.5u l=73.5u b=0 ; 200 kohm
XR2 MID FOOT VSS rhigh w=0.5u l=73.5u b=0
XN2 FOOT EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; no divider current while disabled
XR3 MID SW_A VSS rhigh w=0.5u l=73.5u b=0
XR4 MID SW_B VSS rhigh w=0.5u l=73.5u b=0
.ends pcg_range
