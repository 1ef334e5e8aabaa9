pcg drift: frequency at the fixed 600 MHz setting over temperature and supply

.param vdd=1.2 vcc=0.4
.param ten=10n
.csparam enable_at={ten}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc
.csparam supply_at_start={vdd}
.csparam logic_at_start={vcc}

.control
save pc pc_b vdd

* RESULTS
* Records: 0 to 2 at -40, 27 and 125 C on the corner supply, 3 to 5 at 1.08, 1.2 and 1.32 V at the corner temperature.
* The supply records run first, because a temperature set here stays in force across later resets.
let span = 0*vector(6)
let running = 0*vector(6)
let settled = 0*vector(6)
let settle = 0*vector(6)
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
let windows = floor((120n - enable_at)/2n + 0.5)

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
  meas tran supply avg v(vdd) from=100n to=125n >> measures.log

  * SETTLING
  * The swing here is half the peak-to-peak of PC - PC_B, which is the swing of each phase when they are
  * complementary. It has settled at the end of the last 2 ns window below 70% of VDD or more than 5%
  * off the swing over the last 5 ns.
  meas tran final_pp pp vdiff from=120n to=125n >> measures.log
  let final = final_pp/2
  let least_allowed = 0.7*supply
  let settled_at = enable_at
  let least = final
  let w = 0
  while w lt windows
    let from = enable_at + 2n*w
    let to = from + 2n
    meas tran window_pp pp vdiff from=$&from to=$&to >> measures.log
    let swing = window_pp/2
    if swing lt least_allowed or abs(swing - final) gt 0.05*final
      let settled_at = to
    end
    if from ge 100n and swing lt least
      let least = swing
    end
    let w = w + 1
  end
  let settled[record] = final ge least_allowed
  let settle[record] = settled_at - enable_at

  * FREQUENCY
  * A record gives a frequency only if its swing stays above 70% of VDD from 100 ns to its end, so the
  * ring-down of a tank that never started gives none.
  if (final ge least_allowed) and (least ge least_allowed)
    let span_now = 0
    meas tran span_now trig vdiff val=0 rise=1 td=100n targ vdiff val=0 rise=11 td=100n >> measures.log
    if span_now gt 0
      let span[record] = span_now
      let running[record] = 1
    end
  end
  if running[record] eq 0
    echo "record $&record at $&setting has no running swing from 100 ns on"
  end
  destroy

  * The last supply record hands back the corner supply.
  if record eq 5
    alterparam vdd=$&corner_vdd
    alterparam vcc=$&corner_vcc
  end
  let k = k + 1
end

* FIGURES
* A record without a frequency leaves its group's shift unprinted, so that its row fails as missing.
let freq = 10e-6/(span + (span eq 0))
let f_m40c_mhz = freq[0]
let f_27c_mhz = freq[1]
let f_125c_mhz = freq[2]
let f_1v08_mhz = freq[3]
let f_1v20_mhz = freq[4]
let f_1v32_mhz = freq[5]
if running[0] and running[1] and running[2]
  let shift_cold = abs(freq[0]/freq[1] - 1)
  let shift_hot = abs(freq[2]/freq[1] - 1)
  let temp_pct = 100*shift_cold
  if shift_hot gt shift_cold
    let temp_pct = 100*shift_hot
  end
  print f_m40c_mhz f_27c_mhz f_125c_mhz temp_pct
else
  echo "f_m40c_mhz, f_27c_mhz, f_125c_mhz and temp_pct are not printed: a temperature record has no running swing"
end
if running[3] and running[4] and running[5]
  let shift_low = abs(freq[3]/freq[4] - 1)
  let shift_high = abs(freq[5]/freq[4] - 1)
  let supply_pct = 100*shift_low
  if shift_high gt shift_low
    let supply_pct = 100*shift_high
  end
  print f_1v08_mhz f_1v20_mhz f_1v32_mhz supply_pct
else
  echo "f_1v08_mhz, f_1v20_mhz, f_1v32_mhz and supply_pct are not printed: a supply record has no running swing"
end
if vecmin(settled) gt 0
  let settle_ns = 1e9*vecmax(settle)
  print settle_ns
else
  echo "settle_ns is not printed: a record never settled above 70% of VDD"
end
.endc

.end
