.subckt pcg_load PC PC_B DIN_A DIN_B DOUT_A DOUT_B CLK CLK_B VDDD VCC VSS

* CHAIN A
XCONV_A DIN_A A0 A0_B PC_B VDDD VCC VSS sbl_conv
XBUF_A1 A0 A0_B A1 A1_B PC VCC VSS sbl_buf
XBUF_A2 A1 A1_B A2 A2_B PC_B VCC VSS sbl_buf
XBUF_A3 A2 A2_B A3 A3_B PC VCC VSS sbl_buf
XBUF_A4 A3 A3_B A4 A4_B PC_B VCC VSS sbl_buf
XSAFF_A A4 A4_B CLK_B DOUT_A VDDD VSS sbl_saff ; CLK_B rises early in the last boost on PC_B

* CHAIN B
XCONV_B DIN_B B0 B0_B PC VDDD VCC VSS sbl_conv
XBUF_B1 B0 B0_B B1 B1_B PC_B VCC VSS sbl_buf
XBUF_B2 B1 B1_B B2 B2_B PC VCC VSS sbl_buf
XBUF_B3 B2 B2_B B3 B3_B PC_B VCC VSS sbl_buf
XBUF_B4 B3 B3_B B4 B4_B PC VCC VSS sbl_buf
XSAFF_B B4 B4_B CLK DOUT_B VDDD VSS sbl_saff

* CLOCK BUFFERS
XCLKBUF PC CLK VDDD VSS pcg_clkbuf
XCLKBUF_B PC_B CLK_B VDDD VSS pcg_clkbuf

* WIRING
XWIRE1 PC VSS cap_cmim w=40.6u l=40.6u
XWIRE2 PC VSS cap_cmim w=40.6u l=40.6u
XWIRE3 PC_B VSS cap_cmim w=40.6u l=40.6u
XWIRE4 PC_B VSS cap_cmim w=40.6u l=40.6u
.ends pcg_load
