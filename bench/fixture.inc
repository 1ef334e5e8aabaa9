* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcc vcc 0 {vcc}

* PTAT REFERENCE
* The reference is the bench's own ideal PTAT source with 10 Mohm across it, as a bias generator would give.
vref_supply vref 0 {vdd}
bref vref iref i=20u*(temper+273.15)/300.15
rref vref iref 10meg

* CONTROLS
ven en_source 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_source en 100
vrange range_source 0 {vdd*range_bit}
rrange range_source range 100
vcode0 code0_source 0 {vdd*code0}
rcode0 code0_source code0 100
vcode1 code1_source 0 {vdd*code1}
rcode1 code1_source code1 100
vcode2 code2_source 0 {vdd*code2}
rcode2 code2_source code2 100
vcode3 code3_source 0 {vdd*code3}
rcode3 code3_source code3 100

* GENERATOR WITH ITS LOAD
xdut pc pc_b en range code0 code1 code2 code3 iref din_a din_b dout_a dout_b clk clk_b vdd vddd vcc 0 pcg_top

* OUTPUT NEIGHBOURS
xsense_a sense_a dout_a vddd 0 sg13g2_buf_1
xsense_b sense_b dout_b vddd 0 sg13g2_buf_1
xsense_clk sense_clk clk vddd 0 sg13g2_buf_1
xsense_clk_b sense_clk_b clk_b vddd 0 sg13g2_buf_1
.include latches.inc
