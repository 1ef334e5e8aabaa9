* DEFINED LATCH START
* A symmetric latch left metastable by the operating point stays there in a noiseless transient,
* so every latch of the load starts resolved.
.ic v(xdut.xload.a0)={vdd} v(xdut.xload.a0_b)=0 v(xdut.xload.a1)={vdd} v(xdut.xload.a1_b)=0 v(xdut.xload.a2)={vdd} v(xdut.xload.a2_b)=0 v(xdut.xload.a3)={vdd} v(xdut.xload.a3_b)=0 v(xdut.xload.a4)={vdd} v(xdut.xload.a4_b)=0
.ic v(xdut.xload.b0)={vdd} v(xdut.xload.b0_b)=0 v(xdut.xload.b1)={vdd} v(xdut.xload.b1_b)=0 v(xdut.xload.b2)={vdd} v(xdut.xload.b2_b)=0 v(xdut.xload.b3)={vdd} v(xdut.xload.b3_b)=0 v(xdut.xload.b4)={vdd} v(xdut.xload.b4_b)=0
.ic v(dout_a)=0 v(xdut.xload.xsaff_a.q_b)={vdd} v(dout_b)=0 v(xdut.xload.xsaff_b.q_b)={vdd}
