.subckt pcg_pair PC PC_B EN VDD VSS

* CROSS-COUPLED PAIRS
XN1 PC PC_B TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u ; its switched current, not its gm, sets the swing
XN2 PC_B PC TAIL VSS sg13_lv_nmos w=16u l=0.13u ng=8 as=2.9p ad=2.32p ps=22.9u pd=18.32u
XP1 PC PC_B VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.9u pd=33.3u ; sources the gyrator M1 current as well as the tank loss
XP2 PC_B PC VDD VDD sg13_lv_pmos w=28u l=0.13u ng=14 as=5.92p ad=5.32p ps=37.9u pd=33.3u

* FOOTER
XN3 TAIL EN VSS VSS sg13_lv_nmos w=32u l=0.13u ng=16 as=5.51p ad=4.64p ps=44.2u pd=36.6u ; twice the pair so it drops little at peak current

* ENABLE DELAY
XP5 EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN5 EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP6 EN_DLY EN_B VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN6 EN_DLY EN_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* CLAMPS
* PC is released first and PC_B two gate delays later, so every start has the same sign.
XP3 PC EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; only holds the phases against leakage
XP4 PC_B EN_DLY VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
.ends pcg_pair
