.include ../cir/pcg_pair.sp
.include ../cir/pcg_gyrator.sp
.include ../cir/pcg_range.sp
.include ../cir/pcg_detect.sp
.include ../cir/pcg_core.sp
.include ../cir/pcg_dac.sp
.include ../cir/pcg_gen.sp
.include ../cir/pcg_coil.sp
.include ../cir/sbl_conv.sp
.include ../cir/sbl_buf.sp
.include ../cir/sbl_saff.sp
.include ../cir/pcg_clkbuf.sp
.include ../cir/pcg_load.sp
.include ../cir/pcg_top_wires.sp
.include ../cir/pcg_top.sp
* KIT
* ngspice 45 drops some unquoted $PDK_ROOT lines of an included file, so the kit paths are quoted.
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
