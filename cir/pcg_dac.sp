.subckt pcg_dac IREF CODE0 CODE1 CODE2 CODE3 EN IBIAS IPAIR IGYR VDD VSS

* REFERENCE DIODE
XMIN   IREF IREF VSS  VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u ; four units carry 20 uA

* UNIT LEGS
XMLB   NB IREF FOOT VSS sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=0.58p ps=6.6u pd=4.6u ; base leg, two units
XMSB   DSUM EN NB VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XML0   N0 IREF FOOT VSS sg13_lv_nmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMS0   DSUM CODE0 N0 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XML1   N1 IREF FOOT VSS sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=0.58p ps=6.6u pd=4.6u
XMS1   DSUM CODE1 N1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u
XML2   N2 IREF FOOT VSS sg13_lv_nmos w=8u l=1u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u
XMS2   DSUM CODE2 N2 VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.58p ad=0.29p ps=4.6u pd=2.3u
XML3   N3 IREF FOOT VSS sg13_lv_nmos w=16u l=1u ng=8 as=2.6p ad=2.3p ps=19.8u pd=18.3u
XMS3   DSUM CODE3 N3 VSS sg13_lv_nmos w=4u l=0.13u ng=4 as=0.87p ad=0.58p ps=6.6u pd=4.6u

* FIXED LEG
XMLF   NF IREF FOOT VSS sg13_lv_nmos w=4u l=1u ng=2 as=0.87p ad=0.58p ps=6.6u pd=4.6u ; two units, 10 uA
XMSF   FIXED EN NF VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u

* ENABLE FOOTER
XMF    FOOT EN VSS VSS sg13_lv_nmos w=20u l=0.13u ng=8 as=3.5p ad=2.9p ps=24u pd=22u ; a few mV at full scale to keep the legs matched

* PMOS OUTPUT MIRROR
* IBIAS is (code + 2) units of 5 uA at 27 C by design, but the mirror loses some at the top codes. Into the gyrator's
* diode on the lumped fixture it delivers, at codes 0, 12 and 15: 11.0, 67.4 and 79.3 uA at tt, 13.2, 70.3 and
* 76.2 uA at slow_hot, 7.6, 47.3 and 55.8 uA at slow_cold, and 9.7, 61.1 and 72.6 uA at fast_cold.
XMPD   DSUM DSUM VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u
XMPO   IBIAS DSUM VDD VDD sg13_lv_pmos w=8u l=1u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u
XMPU   DSUM EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u ; pulls the mirror off when EN is low

* FIXED OUTPUTS
XMPF   FIXED FIXED VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u
XMPG   IGYR FIXED VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.6u pd=4.6u ; 10 uA for the gyrator's M2 and replica
XMPP   IPAIR FIXED VDD VDD sg13_lv_pmos w=6u l=1u ng=3 as=1.16p ad=1.16p ps=9.16u pd=9.16u ; 30 uA for the pair's bias replica
XMPV   FIXED EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.6u pd=2.6u

.ends
