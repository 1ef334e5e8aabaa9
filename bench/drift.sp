pcg drift: frequency at the fixed 600 MHz setting over temperature and supply

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc

.control
save pc pc_b

* TEMPERATURE AT THE CORNER SUPPLY
* A reset brings back the corner temperature, so each temperature is set after it.
reset
option temp=27
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_t27 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

reset
option temp=-40
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_tm40 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

reset
option temp=125
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_t125 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

* SUPPLY AT THE CORNER TEMPERATURE
alterparam vdd=1.2
alterparam vcc=0.4
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_v120 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

alterparam vdd=1.08
alterparam vcc=0.36
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_v108 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

alterparam vdd=1.32
alterparam vcc=0.44
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_v132 trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n

* FIGURES
let f_27c_mhz = 10e-6/span_t27
let f_m40c_mhz = 10e-6/span_tm40
let f_125c_mhz = 10e-6/span_t125
let f_1v08_mhz = 10e-6/span_v108
let f_1v20_mhz = 10e-6/span_v120
let f_1v32_mhz = 10e-6/span_v132
let shifts = vector(2)
let shifts[0] = abs(f_m40c_mhz/f_27c_mhz - 1)
let shifts[1] = abs(f_125c_mhz/f_27c_mhz - 1)
let temp_pct = 100*vecmax(shifts)
let shifts[0] = abs(f_1v08_mhz/f_1v20_mhz - 1)
let shifts[1] = abs(f_1v32_mhz/f_1v20_mhz - 1)
let supply_pct = 100*vecmax(shifts)
print f_m40c_mhz f_27c_mhz f_125c_mhz f_1v08_mhz f_1v20_mhz f_1v32_mhz
print temp_pct supply_pct
.endc

.end
