.subckt pcg_pair PC PC_B EN IPAIR VDD VSS

* NMOS PAIR
* The gates are coupled through cap_cmim and biased from a replica, so the pair's current at the DC point is set by
* IPAIR and not by whatever Vtn + |Vtp| leaves at 1.08 V.
XN1 PC GATE_A VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; 320 uA at the DC point, about 10 mS
XN2 PC_B GATE_B VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XC1 PC_B GATE_A cap_cmim w=12u l=12u ; 0.22 pF, about six times the gate
XC2 PC GATE_B cap_cmim w=12u l=12u
XR1 IPAIR GATE_A VSS rhigh w=0.5u l=8u b=0 ; 26 kohm, corner at 30 MHz and a 6 ns settle after EN
XR2 IPAIR GATE_B VSS rhigh w=0.5u l=8u b=0

* BIAS REPLICA
XN3 IPAIR IPAIR VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; one sixteenth of a pair device
XN4 IPAIR EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* PMOS PAIR
XP1 PC PC_B HEAD VDD sg13_lv_pmos w=56u l=0.13u ng=28 as=8.7p ad=8.12p ps=68.7u pd=64.12u ; the pull-up at 125 C sets the swing at slow_hot
XP2 PC_B PC HEAD VDD sg13_lv_pmos w=56u l=0.13u ng=28 as=8.7p ad=8.12p ps=68.7u pd=64.12u
XP3 HEAD EN_B VDD VDD sg13_lv_pmos w=100u l=0.13u ng=50 as=15.08p ad=14.5p ps=119.1u pd=114.5u ; header, a few tens of mV at peak current

* ENABLE DELAY
XP5 EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN5 EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP6 EN_D EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN6 EN_D EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP7 EN_DB EN_D VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN7 EN_DB EN_D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* CLAMPS
* Both phases are held at VSS while disabled, because at VDD the SBL load fights itself. PC is released two gate
* delays before PC_B, so every start has the same sign.
XN8 PC EN_B VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XN9 PC_B EN_DB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
.ends pcg_pair
