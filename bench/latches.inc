* DEFINED LATCH START
* A symmetric latch left metastable by the operating point stays there in a noiseless transient,
* so every latch of the load starts resolved, with the sign of the fixed data (chain A low, chain B high).
* Only the low node of each boost latch is held, at VSS. While disabled the latches sit on phases clamped
* at VSS, and a node held at VDD drove both phases to about 0.8 V through the latch PMOS and its well,
* which left the operating point to ngspice's transient fallback at slow_cold with mismatch.
.ic v(xdut.xload.a0)=0 v(xdut.xload.a1)=0 v(xdut.xload.a2)=0 v(xdut.xload.a3)=0 v(xdut.xload.a4)=0
.ic v(xdut.xload.b0_b)=0 v(xdut.xload.b1_b)=0 v(xdut.xload.b2_b)=0 v(xdut.xload.b3_b)=0 v(xdut.xload.b4_b)=0
.ic v(dout_a)=0 v(xdut.xload.xsaff_a.q_b)={vdd} v(dout_b)=0 v(xdut.xload.xsaff_b.q_b)={vdd}
