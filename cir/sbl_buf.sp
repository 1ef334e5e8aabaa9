.subckt sbl_buf A A_B Y Y_B PHI VCC VSS

* EVALUATION ON VCC
XN1 Y A VCC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; small so the boost latch outruns late input changes
XN2 Y A_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN3 Y_B A_B VCC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN4 Y_B A VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BOOST LATCH
XP1 Y Y_B PHI PHI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; well on PHI, since a well on VSS forward-biases the source whenever PHI is high
XP2 Y_B Y PHI PHI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN5 Y Y_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u ; holds the low rail during the boost
XN6 Y_B Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends sbl_buf
