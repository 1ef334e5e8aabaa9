.subckt pcg_gyrator PC PC_B IBIAS VDD VSS

* BIAS MIRROR
XMB   IBIAS IBIAS VSS   VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u ; unit diode for the DAC current
XRS   IBIAS TGATE VSS rppd w=0.5u l=10u b=0 ; 5 kohm filters the start-up pull-down

* START-UP
* A full-code tail at rest can hold both phases low, with M2 off and M1 fully on, so the tank never
* starts. When both phases sit below an NMOS threshold, the tail bias is pulled off until they recover.
XPN1  NA PC VDD VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u ; weak so only both phases low trip it
XPN2  LOW PC_B NA VDD sg13_lv_pmos w=0.3u l=0.5u ng=1 as=0.1p ad=0.1p ps=1.28u pd=1.28u
XNN1  LOW PC VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNN2  LOW PC_B VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNP   TGATE LOW VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* TAIL MIRRORS
XMT1  TAIL1 TGATE VSS   VSS sg13_lv_nmos w=256u l=0.5u ng=128 as=37.7p ad=37.1p ps=294u pd=292u ; 128 units, 10 mA at code 15 before compression
XMT2  TAIL2 TGATE VSS   VSS sg13_lv_nmos w=32u l=0.5u ng=16 as=4.9p ad=4.6p ps=38u pd=37u ; 16 units for the M2 pair

* M1 PAIR ON THE PHASES
XM1A  PC   XB TAIL1 VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u ; drain cap, not headroom, limits the width
XM1B  PC_B XA TAIL1 VSS sg13_lv_nmos w=60u l=0.13u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u

* M2 PAIR SENSING THE PHASES
XM2A  XA PC   TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u
XM2B  XB PC_B TAIL2 VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=1.45p ad=1.16p ps=9.9u pd=9.2u

* PMOS LOAD AND COMMON MODE
XMPA  XA XCM VDD VDD sg13_lv_pmos w=24u l=0.3u ng=12 as=4.06p ad=3.48p ps=32.2u pd=27.6u ; wide to lift the X common mode above the tail headroom
XMPB  XB XCM VDD VDD sg13_lv_pmos w=24u l=0.3u ng=12 as=4.06p ad=3.48p ps=32.2u pd=27.6u
XRA   XA XCM VSS rppd w=0.5u l=20u b=0
XRB   XB XCM VSS rppd w=0.5u l=20u b=0

* INTEGRATING CAPACITOR
XC1   XA XB cap_cmim w=7u l=7u

.ends
