.subckt pcg_range PC PC_B RANGE VDD VSS

* RANGE CAPACITORS
XC1 PC SW_A cap_cmim w=33.7u l=33.7u ; 1.7 pF, the pair adds 30% to the tank
XC2 PC_B SW_B cap_cmim w=33.7u l=33.7u

* SWITCH
XN1 SW_A RANGE SW_B VSS sg13_lv_nmos w=100u l=0.13u ng=20 as=15.95p ad=14.5p ps=116.4u pd=105.8u ; about 7 ohm on, Q near 45 at 600 MHz

* TERMINAL BIAS
* The off terminals sit at mid-rail because at VSS their coupled swing would go 0.5 V below it and forward-bias the junctions.
XP1 TOP RANGE VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; opens the divider in the low range
XR1 TOP MID VSS rppd w=0.5u l=40u b=9 ; about 200 kohm
XR2 MID VSS VSS rppd w=0.5u l=40u b=9
XR3 MID SW_A VSS rppd w=0.5u l=40u b=9
XR4 MID SW_B VSS rppd w=0.5u l=40u b=9
.ends pcg_range
