.subckt sbl_conv D Y Y_B PHI VDDD VCC VSS

* INPUT INVERTER
XP0 D_B D VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN0 D_B D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* EVALUATION GATING
* The evaluation window is closed by NOR gates on PHI rather than by the input falling,
* because a CMOS input only changes a quarter period after the boost starts.
XP1 EVAL_MID PHI VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP2 EVAL D_B EVAL_MID VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN1 EVAL PHI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u ; strong NMOS lowers the trip to close before the boost
XN2 EVAL D_B VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP3 EVAL_B_MID PHI VDDD VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XP4 EVAL_B D EVAL_B_MID VDDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN3 EVAL_B PHI VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN4 EVAL_B D VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* EVALUATION ON VCC
XN5 Y EVAL VCC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN6 Y EVAL_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN7 Y_B EVAL_B VCC VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN8 Y_B EVAL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* BOOST LATCH
XP5 Y Y_B PHI PHI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u ; same latch as sbl_buf to match the phase load
XP6 Y_B Y PHI PHI sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XN9 Y Y_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XN10 Y_B Y VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
.ends sbl_conv
