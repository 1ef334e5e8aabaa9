pcg tuning: band edges, swing and start-up from the clamped state

.param vdd=1.2 vcc=0.4
.param ten=10n range_bit=0 code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc

.control
save pc pc_b vdd i(vdd) xdut.xgen.xcore.xrange.sw_a xdut.xgen.xcore.xrange.sw_b

* RESULTS
* Each record is destroyed after its measures, so the results live in vectors made before the first run.
* Records: 0 high range code 0, 1 high range code 15, 2 low range code 15, 3 low range code 0.
let span = 0*vector(4)
let swing_a = 0*vector(4)
let swing_b = 0*vector(4)
let up = 0*vector(4)
let settled = 0*vector(4)
let terminal = 0*vector(4)
let supply = 0*vector(4)
let idd_off = 0*vector(2)

* HIGH RANGE, CODE 0
alterparam range_bit=0
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
reset
tran 20p 310n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran idd_en_low avg i(vdd) from=4n to=9.9n
let idd_off[0] = idd_en_low
meas tran span_now trig vdiff val=0 rise=1 td=270n targ vdiff val=0 rise=21 td=270n
meas tran pp_a pp v(pc) from=280n to=310n
meas tran pp_b pp v(pc_b) from=280n to=310n
meas tran pp_early pp v(pc) from=250n to=280n
meas tran supply_now avg v(vdd) from=280n to=310n
let span[0] = span_now
let swing_a[0] = pp_a
let swing_b[0] = pp_b
let supply[0] = supply_now
if abs(pp_a/pp_early - 1) lt 0.01
  let settled[0] = 1
else
  echo "high range code 0: the swing still changes by more than 1% at the end of the record"
end

* START-UP
* The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
meas tran final pp vdiff from=280n to=310n
let level = 0.9*final
let up[0] = 10n
let from = 10n
while from lt 296n
  let to = from + 2n
  meas tran window pp vdiff from=$&from to=$&to
  if window lt level
    let up[0] = to
  end
  let from = to
end
meas tran sw_a min v(xdut.xgen.xcore.xrange.sw_a) from=280n to=310n
meas tran sw_b min v(xdut.xgen.xcore.xrange.sw_b) from=280n to=310n
let terminal[0] = sw_a
let terminal[1] = sw_b
destroy

* HIGH RANGE, CODE 15
alterparam code0=1
alterparam code1=1
alterparam code2=1
alterparam code3=1
reset
tran 20p 310n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=270n targ vdiff val=0 rise=21 td=270n
meas tran pp_a pp v(pc) from=280n to=310n
meas tran pp_b pp v(pc_b) from=280n to=310n
meas tran pp_early pp v(pc) from=250n to=280n
meas tran supply_now avg v(vdd) from=280n to=310n
let span[1] = span_now
let swing_a[1] = pp_a
let swing_b[1] = pp_b
let supply[1] = supply_now
if abs(pp_a/pp_early - 1) lt 0.01
  let settled[1] = 1
else
  echo "high range code 15: the swing still changes by more than 1% at the end of the record"
end

* START-UP
* The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
meas tran final pp vdiff from=280n to=310n
let level = 0.9*final
let up[1] = 10n
let from = 10n
while from lt 296n
  let to = from + 2n
  meas tran window pp vdiff from=$&from to=$&to
  if window lt level
    let up[1] = to
  end
  let from = to
end
meas tran sw_a min v(xdut.xgen.xcore.xrange.sw_a) from=280n to=310n
meas tran sw_b min v(xdut.xgen.xcore.xrange.sw_b) from=280n to=310n
let terminal[2] = sw_a
let terminal[3] = sw_b
destroy

* LOW RANGE, CODE 15
alterparam range_bit=1
reset
tran 20p 310n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=270n targ vdiff val=0 rise=21 td=270n
meas tran pp_a pp v(pc) from=280n to=310n
meas tran pp_b pp v(pc_b) from=280n to=310n
meas tran pp_early pp v(pc) from=250n to=280n
meas tran supply_now avg v(vdd) from=280n to=310n
let span[2] = span_now
let swing_a[2] = pp_a
let swing_b[2] = pp_b
let supply[2] = supply_now
if abs(pp_a/pp_early - 1) lt 0.01
  let settled[2] = 1
else
  echo "low range code 15: the swing still changes by more than 1% at the end of the record"
end

* START-UP
* The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
meas tran final pp vdiff from=280n to=310n
let level = 0.9*final
let up[2] = 10n
let from = 10n
while from lt 296n
  let to = from + 2n
  meas tran window pp vdiff from=$&from to=$&to
  if window lt level
    let up[2] = to
  end
  let from = to
end
destroy

* LOW RANGE, CODE 0
alterparam code0=0
alterparam code1=0
alterparam code2=0
alterparam code3=0
reset
tran 20p 310n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran span_now trig vdiff val=0 rise=1 td=270n targ vdiff val=0 rise=21 td=270n
meas tran pp_a pp v(pc) from=280n to=310n
meas tran pp_b pp v(pc_b) from=280n to=310n
meas tran pp_early pp v(pc) from=250n to=280n
meas tran supply_now avg v(vdd) from=280n to=310n
let span[3] = span_now
let swing_a[3] = pp_a
let swing_b[3] = pp_b
let supply[3] = supply_now
if abs(pp_a/pp_early - 1) lt 0.01
  let settled[3] = 1
else
  echo "low range code 0: the swing still changes by more than 1% at the end of the record"
end

* START-UP
* The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
meas tran final pp vdiff from=280n to=310n
let level = 0.9*final
let up[3] = 10n
let from = 10n
while from lt 296n
  let to = from + 2n
  meas tran window pp vdiff from=$&from to=$&to
  if window lt level
    let up[3] = to
  end
  let from = to
end
destroy

* FIGURES
let freq = 20e-6/span
let f_high_code0_mhz = freq[0]
let f_high_code15_mhz = freq[1]
let f_low_code15_mhz = freq[2]
let f_low_code0_mhz = freq[3]
let low_min_mhz = f_low_code0_mhz
let high_max_mhz = f_high_code15_mhz
let overlap_mhz = f_low_code15_mhz - f_high_code0_mhz
let least_a = vecmin(swing_a/supply)
let least_b = vecmin(swing_b/supply)
let swing_pct = 100*least_a
if least_b lt least_a
  let swing_pct = 100*least_b
end
let startup_ns = 1e9*(vecmax(up) - 10e-9)
let idd_disabled_ua = -1e6*idd_off[0]
let switch_min_v = vecmin(terminal)
let unsettled_records = 4 - 4*mean(settled)
print f_high_code0_mhz f_high_code15_mhz f_low_code0_mhz f_low_code15_mhz
print low_min_mhz high_max_mhz overlap_mhz idd_disabled_ua switch_min_v unsettled_records
* A record whose swing has not settled gives no swing or start-up figure, so those rows fail.
if unsettled_records eq 0
  print swing_pct startup_ns
else
  echo "swing_pct and startup_ns are not printed: a record had not settled"
end
.endc

.end
