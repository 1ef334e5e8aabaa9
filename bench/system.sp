pcg system: PRBS7 through both SBL chains on the generated clocks, with power at the 600 MHz setting

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.include latches.inc
.param trst=70n
.option method=gear reltol=1e-4
.include cells.inc

* SUPPLIES
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcc vcc 0 {vcc}

* PTAT REFERENCE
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

* BIST
* The checker's reset is released once the generator has settled, and the window below is read after
* 64 compares even at 560 MHz.
vreset reset 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
* One threshold, because an input between two thresholds reaches Icarus as x, and 0-x-1 counts as two clock edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pcg_bist.vvp"] delay=10p
xclk_in clk_in clk vddd 0 sg13g2_buf_1
xdout_a_in dout_a_in dout_a vddd 0 sg13g2_buf_1
xdout_b_in dout_b_in dout_b vddd 0 sg13g2_buf_1
asample [clk_in dout_a_in dout_b_in reset] [d_clk d_dout_a d_dout_b d_reset] to_logic
* d_cosim maps the first node of each list to the most significant bit of the port.
abist [d_reset d_dout_b d_dout_a d_clk]
+ [d_good_b5 d_good_b4 d_good_b3 d_good_b2 d_good_b1 d_good_b0
+ d_good_a5 d_good_a4 d_good_a3 d_good_a2 d_good_a1 d_good_a0 d_din_b d_din_a] bist
alaunch [d_din_a d_din_b] [data_a data_b] to_analog
xdrive_a din_a data_a vddd 0 sg13g2_buf_1
xdrive_b din_b data_b vddd 0 sg13g2_buf_1
acount [d_good_a0 d_good_a1 d_good_a2 d_good_a3 d_good_a4 d_good_a5
+ d_good_b0 d_good_b1 d_good_b2 d_good_b3 d_good_b4 d_good_b5]
+ [good_a0 good_a1 good_a2 good_a3 good_a4 good_a5 good_b0 good_b1 good_b2 good_b3 good_b4 good_b5] to_analog

.control
save pc pc_b vdd vcc clk din_a din_b i(vdd) i(vddd) i(vcc) i(vref_supply)
+ good_a0 good_a1 good_a2 good_a3 good_a4 good_a5 good_b0 good_b1 good_b2 good_b3 good_b4 good_b5
tran 10p 160n 0 10p

* GOOD-BIT COUNT AT THE END OF THE WINDOW
meas tran ga0 find v(good_a0) at=158n
meas tran ga1 find v(good_a1) at=158n
meas tran ga2 find v(good_a2) at=158n
meas tran ga3 find v(good_a3) at=158n
meas tran ga4 find v(good_a4) at=158n
meas tran ga5 find v(good_a5) at=158n
meas tran gb0 find v(good_b0) at=158n
meas tran gb1 find v(good_b1) at=158n
meas tran gb2 find v(good_b2) at=158n
meas tran gb3 find v(good_b3) at=158n
meas tran gb4 find v(good_b4) at=158n
meas tran gb5 find v(good_b5) at=158n
meas tran supply avg v(vdd) from=100n to=150n
meas tran pc_swing pp v(pc) from=100n to=150n
meas tran clk_swing pp v(clk) from=100n to=150n
let bit = supply/2
let good_a = (ga0 gt bit) + 2*(ga1 gt bit) + 4*(ga2 gt bit) + 8*(ga3 gt bit) + 16*(ga4 gt bit) + 32*(ga5 gt bit)
let good_b = (gb0 gt bit) + 2*(gb1 gt bit) + 4*(gb2 gt bit) + 8*(gb3 gt bit) + 16*(gb4 gt bit) + 32*(gb5 gt bit)
let bit_errors = 64 - good_a - good_b

* POWER OVER WHOLE CYCLES
meas tran t_start when v(clk)=$&bit rise=1 td=100n
meas tran t_stop when v(clk)=$&bit rise=31 td=100n
meas tran p_vdd integ i(vdd) from=$&t_start to=$&t_stop
meas tran p_vddd integ i(vddd) from=$&t_start to=$&t_stop
meas tran p_vcc integ i(vcc) from=$&t_start to=$&t_stop
meas tran p_ref integ i(vref_supply) from=$&t_start to=$&t_stop
meas tran vcc_level avg v(vcc) from=100n to=150n
let window = t_stop - t_start
let generator_mw = -1e3*supply*(p_vdd + p_ref)/window
let load_mw = -1e3*(supply*p_vddd + vcc_level*p_vcc)/window
let power_mw = generator_mw + load_mw
let freq_mhz = 30e-6/window

* SETUP MARGIN AT THE CONVERSION INPUTS
* DIN_A must settle before PC_B rises for chain A's first boost, and DIN_B before PC rises.
meas tran din_a_edge when v(din_a)=$&bit cross=1 td=120n
meas tran pc_b_rise when v(pc_b)=$&bit rise=1 td=$&din_a_edge
meas tran din_b_edge when v(din_b)=$&bit cross=1 td=120n
meas tran pc_rise when v(pc)=$&bit rise=1 td=$&din_b_edge
let setup_a_ps = 1e12*(pc_b_rise - din_a_edge)
let setup_b_ps = 1e12*(pc_rise - din_b_edge)

let range_setting = range600
let code_setting = code600
print bit_errors
print good_a
print good_b
print power_mw
print generator_mw
print load_mw
print freq_mhz
print setup_a_ps
print setup_b_ps
print range_setting
print code_setting
let swing_pct = 100*pc_swing/supply
print swing_pct
.endc

.end
