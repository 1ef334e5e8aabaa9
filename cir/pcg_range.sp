.subckt pcg_range PC PC_B EN RANGE VDD VSS

* RANGE CAPACITORS
XC1 PC SW_A cap_cmim w=23u l=23u ; 0.8 pF, adds 14% to the tank so the two ranges overlap at tt
XC2 PC_B SW_B cap_cmim w=23u l=23u

* SWITCH
XN1 SW_A SWG SW_B VSS sg13_lv_nmos w=50u l=0.13u ng=10 as=9.92p ad=9.12p ps=61.4u pd=53.8u ; about 14 ohm on, Q near 100 at 540 MHz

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

* TERMINAL PRECHARGE
* When HOLD falls the divider alone needs 1.5 us to lift the terminals from VSS, and their coupled swing dips to
* -0.5 V meanwhile. For about 35 ns after HOLD falls, PRE ties each terminal to mid-rail through 10 kohm legs, a
* 4 ns time constant. The switch stays on for the first 10 ns and then opens over about 10 ns, so that its terminals
* leave VSS while shorted together and the legs hold their mean at mid-rail while the switch lets go.
XP9 PRE_TOP_A PRE_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR5 PRE_TOP_A SW_A VSS rppd w=0.5u l=19u b=0 ; 10 kohm
XR6 SW_A PRE_FOOT_A VSS rppd w=0.5u l=19u b=0
XN9 PRE_FOOT_A PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP10 PRE_TOP_B PRE_B VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XR7 PRE_TOP_B SW_B VSS rppd w=0.5u l=19u b=0
XR8 SW_B PRE_FOOT_B VSS rppd w=0.5u l=19u b=0
XN10 PRE_FOOT_B PRE VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* DELAYED HOLD
* Two RC sections: HOLD_D1 falls about 10 ns after HOLD and HOLD_D2 about 35 ns after (tt). HOLD rising empties
* both sections at once, so that a short pulse of HOLD still arms the precharge.
XP11 DELAY_IN HOLD VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN11 DELAY_IN HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XR9 DELAY_IN DELAY1 VSS rhigh w=0.5u l=18.4u b=0 ; 50 kohm
XC3 DELAY1 VSS cap_cmim w=11.5u l=11.5u ; 0.2 pF
XR10 DELAY1 DELAY2 VSS rhigh w=0.5u l=36.75u b=0 ; 100 kohm
XC4 DELAY2 VSS cap_cmim w=11.5u l=11.5u
XN21 DELAY1 HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN22 DELAY2 HOLD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP12 HOLD_D1 DELAY1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN12 HOLD_D1 DELAY1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP13 HOLD_D2 DELAY2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN13 HOLD_D2 DELAY2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* PRE = NOT HOLD AND HOLD_D2
XP14 HOLD_D2B HOLD_D2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN14 HOLD_D2B HOLD_D2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP15 PRE_MID HOLD VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XP16 PRE HOLD_D2B PRE_MID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XN15 PRE HOLD VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN16 PRE HOLD_D2B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP17 PRE_B PRE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN17 PRE_B PRE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* SWITCH GATE = RANGE OR HOLD_D1
XP18 SWG_MID RANGE VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XP19 SWG_B HOLD_D1 SWG_MID VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u
XN18 SWG_B RANGE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XN19 SWG_B HOLD_D1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP20 SWG SWG_B VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=0.87p ad=0.58p ps=6.6u pd=4.6u ; turns the 50 um switch on within a nanosecond
XN20 SWG SWG_B VSS VSS sg13_lv_nmos w=0.3u l=3u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; weak, opens the switch over about 10 ns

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
