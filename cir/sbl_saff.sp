.subckt sbl_saff D D_B CLK Q VDDD VSS

* SENSE AMPLIFIER
XN0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.58u pd=2.29u
XN1 X1 D TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN2 X2 D_B TAIL VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN3 S_B R_B X1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN4 R_B S_B X2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP1 S_B R_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP2 R_B S_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

* PRECHARGE
XP3 S_B CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP4 R_B CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP5 X1 CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; precharged internal nodes avoid charge sharing on the next sample
XP6 X2 CLK VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* SR LATCH
XP7 Q S_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP8 Q Q_B VDDD VDDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN5 Q S_B Q_MID VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN6 Q_MID Q_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XP9 Q_B R_B VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XP10 Q_B Q VDDD VDDD sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN7 Q_B R_B Q_B_MID VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN8 Q_B_MID Q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends sbl_saff
