pcg drift: frequency at the fixed 600 MHz setting over temperature and supply

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.csparam supply_at_start={vdd}
.csparam logic_at_start={vcc}

.control
save pc pc_b

* RESULTS
* Records: 0 to 2 at -40, 27 and 125 C on the corner supply, 3 to 5 at 1.08, 1.2 and 1.32 V at the corner temperature.
let span = 0*vector(6)
let corner_vdd = supply_at_start
let corner_vcc = logic_at_start

* SUPPLY AT THE CORNER TEMPERATURE
alterparam vdd=1.08
alterparam vcc=0.36
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[3] = span_now
destroy
alterparam vdd=1.2
alterparam vcc=0.4
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[4] = span_now
destroy
alterparam vdd=1.32
alterparam vcc=0.44
reset
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[5] = span_now
destroy
alterparam vdd=$&corner_vdd
alterparam vcc=$&corner_vcc

* TEMPERATURE AT THE CORNER SUPPLY
* The supply records run first, because a temperature set here stays in force across later resets.
* Each reset brings back the corner supply.
reset
option temp=-40
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[0] = span_now
destroy
reset
option temp=27
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[1] = span_now
destroy
reset
option temp=125
tran 20p 125n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
let span[2] = span_now
destroy

* FIGURES
let freq = 10e-6/span
let f_m40c_mhz = freq[0]
let f_27c_mhz = freq[1]
let f_125c_mhz = freq[2]
let f_1v08_mhz = freq[3]
let f_1v20_mhz = freq[4]
let f_1v32_mhz = freq[5]
let shift_cold = abs(freq[0]/freq[1] - 1)
let shift_hot = abs(freq[2]/freq[1] - 1)
let temp_pct = 100*shift_cold
if shift_hot gt shift_cold
  let temp_pct = 100*shift_hot
end
let shift_low = abs(freq[3]/freq[4] - 1)
let shift_high = abs(freq[5]/freq[4] - 1)
let supply_pct = 100*shift_low
if shift_high gt shift_low
  let supply_pct = 100*shift_high
end
print f_m40c_mhz f_27c_mhz f_125c_mhz f_1v08_mhz f_1v20_mhz f_1v32_mhz
print temp_pct supply_pct
.endc

.end
