.subckt pcg_range PC PC_B EN RANGE VDD VSS

* RANGE CAPACITORS
XC1 PC SW_A cap_cmim w=23u l=23u ; 0.8 pF, adds 14% to the tank so the two ranges overlap at tt
XC2 PC_B SW_B cap_cmim w=23u l=23u

* SWITCH
XN1 SW_A RANGE SW_B VSS sg13_lv_nmos w=50u l=0.13u ng=10 as=9.92p ad=9.12p ps=61.4u pd=53.8u ; about 14 ohm on, Q near 100 at 540 MHz

* TERMINAL BIAS
* In the high range the off terminals sit at mid-rail, because at VSS their coupled swing would go 0.5 V below it and
* forward-bias the junctions. In the low range and while disabled they are pulled to VSS directly: enable steps the
* phases' common mode, and the divider alone would take 0.6 us to bring the terminals back or, held at VDD, would lift
* them to 2.3 V.
XP1 TOP HOLD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XR1 TOP MID VSS rhigh w=0.5u l=73.5u b=0 ; 200 kohm
XR2 MID FOOT VSS rhigh w=0.5u l=73.5u b=0
XN2 FOOT EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XR3 MID SW_A VSS rhigh w=0.5u l=73.5u b=0
XR4 MID SW_B VSS rhigh w=0.5u l=73.5u b=0
XN3 SW_A HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN4 SW_B HOLD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u

* HOLD = RANGE OR NOT EN
XP5 EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN5 EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP6 NOR_MID RANGE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XP7 RUN EN_B NOR_MID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XN6 RUN RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN7 RUN EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP8 HOLD RUN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN8 HOLD RUN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pcg_range
