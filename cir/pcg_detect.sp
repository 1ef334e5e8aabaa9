.subckt pcg_detect PC PC_B EN ENG VDD VSS

* DIFFERENTIAL SWING DETECTOR
* Each device sees PC - PC_B (or its inverse) as its gate drive, so the common mode of the phases cannot trip it.
XN1 SENSE PC PC_B VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN2 SENSE PC_B PC VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP1 SENSE VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u ; about 1 uA, well above leakage at 125 C
XP2 SENSE EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XC1 SENSE VSS cap_cmim w=10u l=10u ; holds SENSE low between peaks

* OUTPUT
XP3 ENG SENSE VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN3 ENG SENSE VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
.ends pcg_detect
