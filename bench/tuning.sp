pcg tuning: band edges, swing and start-up from the clamped state

.param vdd=1.2 vcc=0.4
.param ten=10n range_bit=0 code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc

.control
save pc pc_b vdd i(vdd) xdut.xgen.xcore.xrange.sw_a xdut.xgen.xcore.xrange.sw_b

* HIGH RANGE, CODE 0
alterparam range_bit=0
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
reset
tran 20p 170n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran idd_off avg i(vdd) from=4n to=9.9n
meas tran span_h0 trig vdiff val=0 rise=1 td=130n targ vdiff val=0 rise=21 td=130n
meas tran pp_a_h0 pp v(pc) from=130n to=168n
meas tran pp_b_h0 pp v(pc_b) from=130n to=168n
meas tran peak_h0 max vdiff from=130n to=168n
let level_h0 = 0.9*peak_h0
meas tran up_h0 when vdiff=$&level_h0 rise=1
meas tran sw_a_h0 min v(xdut.xgen.xcore.xrange.sw_a) from=130n to=168n
meas tran sw_b_h0 min v(xdut.xgen.xcore.xrange.sw_b) from=130n to=168n

* HIGH RANGE, CODE 15
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
reset
tran 20p 170n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_h15 trig vdiff val=0 rise=1 td=130n targ vdiff val=0 rise=21 td=130n
meas tran pp_a_h15 pp v(pc) from=130n to=168n
meas tran pp_b_h15 pp v(pc_b) from=130n to=168n
meas tran peak_h15 max vdiff from=130n to=168n
let level_h15 = 0.9*peak_h15
meas tran up_h15 when vdiff=$&level_h15 rise=1
meas tran sw_a_h15 min v(xdut.xgen.xcore.xrange.sw_a) from=130n to=168n
meas tran sw_b_h15 min v(xdut.xgen.xcore.xrange.sw_b) from=130n to=168n

* LOW RANGE, CODE 15
alterparam range_bit=1
reset
tran 20p 170n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_l15 trig vdiff val=0 rise=1 td=130n targ vdiff val=0 rise=21 td=130n
meas tran pp_a_l15 pp v(pc) from=130n to=168n
meas tran pp_b_l15 pp v(pc_b) from=130n to=168n
meas tran peak_l15 max vdiff from=130n to=168n
let level_l15 = 0.9*peak_l15
meas tran up_l15 when vdiff=$&level_l15 rise=1

* LOW RANGE, CODE 0
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
reset
tran 20p 170n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_l0 trig vdiff val=0 rise=1 td=130n targ vdiff val=0 rise=21 td=130n
meas tran pp_a_l0 pp v(pc) from=130n to=168n
meas tran pp_b_l0 pp v(pc_b) from=130n to=168n
meas tran peak_l0 max vdiff from=130n to=168n
let level_l0 = 0.9*peak_l0
meas tran up_l0 when vdiff=$&level_l0 rise=1
meas tran supply avg v(vdd) from=130n to=168n

* FIGURES
let f_high_code0_mhz = 20e-6/span_h0
let f_high_code15_mhz = 20e-6/span_h15
let f_low_code0_mhz = 20e-6/span_l0
let f_low_code15_mhz = 20e-6/span_l15
let low_min_mhz = f_low_code0_mhz
let high_max_mhz = f_high_code15_mhz
let overlap_mhz = f_low_code15_mhz - f_high_code0_mhz
let swings = vector(8)
let swings[0] = pp_a_h0
let swings[1] = pp_b_h0
let swings[2] = pp_a_h15
let swings[3] = pp_b_h15
let swings[4] = pp_a_l0
let swings[5] = pp_b_l0
let swings[6] = pp_a_l15
let swings[7] = pp_b_l15
let swing_pct = 100*vecmin(swings)/supply
let rises = vector(4)
let rises[0] = up_h0
let rises[1] = up_h15
let rises[2] = up_l0
let rises[3] = up_l15
let startup_ns = 1e9*(vecmax(rises) - 10e-9)
let idd_disabled_ua = -1e6*idd_off
let terminals = vector(4)
let terminals[0] = sw_a_h0
let terminals[1] = sw_b_h0
let terminals[2] = sw_a_h15
let terminals[3] = sw_b_h15
let switch_min_v = vecmin(terminals)
print f_high_code0_mhz f_high_code15_mhz f_low_code0_mhz f_low_code15_mhz
print low_min_mhz high_max_mhz overlap_mhz swing_pct startup_ns idd_disabled_ua switch_min_v
.endc

.end
