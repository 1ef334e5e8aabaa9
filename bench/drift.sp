pcg drift: frequency at the fixed 600 MHz setting over temperature and supply

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc
.csparam supply_at_start={vdd}
.csparam logic_at_start={vcc}

.control
save pc pc_b

* RESULTS
* Records: 0 to 2 at -40, 27 and 125 C on the corner supply, 3 to 5 at 1.08, 1.2 and 1.32 V at the corner temperature.
* The supply records run first, because a temperature set here stays in force across later resets.
let span = 0*vector(6)
let corner_vdd = supply_at_start
let corner_vcc = logic_at_start
let setting_of = vector(6)
let setting_of[0] = -40
let setting_of[1] = 27
let setting_of[2] = 125
let setting_of[3] = 1.08
let setting_of[4] = 1.2
let setting_of[5] = 1.32
let order = vector(6)
let order[0] = 3
let order[1] = 4
let order[2] = 5
let order[3] = 0
let order[4] = 1
let order[5] = 2

let k = 0
while k lt 6
  let record = order[k]
  let setting = setting_of[record]
  if record ge 3
    let logic = setting/3
    alterparam vdd=$&setting
    alterparam vcc=$&logic
    reset
  else
    reset
    option temp=$&setting
  end
  tran 20p 125n 0 20p
  let vdiff = v(pc) - v(pc_b)
  meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n
  let span[record] = span_now
  destroy
  * The last supply record hands back the corner supply.
  if record eq 5
    alterparam vdd=$&corner_vdd
    alterparam vcc=$&corner_vcc
  end
  let k = k + 1
end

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
