.subckt pcg_gyrator PC PC_B IBIAS IGYR ENG EN VDD VSS

* ENABLES
XP1 EN_B EN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN1 EN_B EN VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u
XP2 ENG_B ENG VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u
XN2 ENG_B ENG VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.087p ad=0.087p ps=1.18u pd=1.18u

* BIAS DIODES
* The M1 tail gate is switched, not the diode's current, so the DAC keeps its headroom. The tail carries no current
* until the detector sees the tank swing, so the DC point has no gyrator current.
XMB  IBIAS IBIAS VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit for the DAC current
XMSN IBIAS ENG TGATE VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMSP IBIAS ENG_B TGATE VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u
XMBO TGATE ENG_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u
XMG  IGYR IGYR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit for the fixed 10 uA
XMGO IGYR EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* TAILS
XMT1 TAIL1 TGATE VSS VSS sg13_lv_nmos w=256u l=0.5u ng=128 as=37.7p ad=37.12p ps=297.7u pd=293.1u ; 128 units, 11 mA at code 15 before compression
XMT2 TAIL2 IGYR VSS VSS sg13_lv_nmos w=80u l=0.5u ng=40 as=12.18p ad=11.6p ps=96.18u pd=91.6u ; 40 units, 0.4 mA at every code

* M1 PAIR ON THE PHASES
XM1A PC XB TAIL1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.06p ad=3.48p ps=32.2u pd=27.6u ; small, since a wider M1 steers its tail to the high phase
XM1B PC_B XA TAIL1 VSS sg13_lv_nmos w=24u l=0.13u ng=6 as=4.06p ad=3.48p ps=32.2u pd=27.6u

* M2 PAIR, COUPLED FROM THE PHASES
XM2A XA G2A TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XM2B XB G2B TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.74p ad=1.16p ps=13.74u pd=9.16u
XC2A PC G2A cap_cmim w=8u l=8u ; 0.1 pF, about five times the gate
XC2B PC_B G2B cap_cmim w=8u l=8u
XR2A BIAS2 G2A VSS rhigh w=0.5u l=30u b=0 ; 0.1 Mohm
XR2B BIAS2 G2B VSS rhigh w=0.5u l=30u b=0

* M2 BIAS REPLICA
* The replica sits on a resistor, so M2's tail keeps about 0.2 V of headroom at every corner.
XMR1 MIRROR IGYR VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR2 MIRROR MIRROR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR3 BIAS2 MIRROR VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
XMR4 BIAS2 BIAS2 DROP VSS sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; M2's current density at 10 uA
XRR  DROP VSS VSS rppd w=0.5u l=38u b=0 ; 20 kohm
XMRO BIAS2 EN_B VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.145p ad=0.145p ps=1.58u pd=1.58u

* LOADS AND COMMON MODE
* The load gates sit 100 mV below the X common mode, which lifts X and gives M1's tail more headroom.
XMPA XA XG VDD VDD sg13_lv_pmos w=48u l=0.6u ng=24 as=7.54p ad=6.96p ps=59.54u pd=54.96u
XMPB XB XG VDD VDD sg13_lv_pmos w=48u l=0.6u ng=24 as=7.54p ad=6.96p ps=59.54u pd=54.96u
XRA  XA XG VSS rppd w=0.5u l=192u b=0 ; 100 kohm, X loss well under its reactance
XRB  XB XG VSS rppd w=0.5u l=192u b=0
XMK  XG IGYR VSS VSS sg13_lv_nmos w=0.4u l=0.5u ng=1 as=0.116p ad=0.116p ps=1.38u pd=1.38u ; 2 uA through the sense resistors

* INTEGRATING CAPACITOR
* Split about the load gates, so that the loads act as diodes for the X common mode at high frequency. Across XA and
* XB alone, the common-mode loop through the tail capacitances gave -8.7 mS at 200 MHz.
XC1A XA XG cap_cmim w=10u l=10u
XC1B XB XG cap_cmim w=10u l=10u
.ends pcg_gyrator
