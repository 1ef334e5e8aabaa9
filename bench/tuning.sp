pcg tuning: band edges, swing and start-up from the clamped state

.param vdd=1.2 vcc=0.4
.param ten=10n range_bit=0 code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b vdd i(vdd) xdut.xgen.xcore.xrange.sw_a xdut.xgen.xcore.xrange.sw_b

* RECORDS
* 0 high range code 0, 1 high range code 15, 2 low range code 15, 3 low range code 0
let range_of = vector(4)
let range_of[0] = 0
let range_of[1] = 0
let range_of[2] = 1
let range_of[3] = 1
let code_bit_of = vector(4)
let code_bit_of[0] = 0
let code_bit_of[1] = 1
let code_bit_of[2] = 1
let code_bit_of[3] = 0

* RESULTS
* Each record is destroyed after its measures, so the results live in vectors made before the first run.
* idd_off has two elements because a one-element vector is a scalar and cannot be indexed.
let span = 0*vector(4)
let swing_a = 0*vector(4)
let swing_b = 0*vector(4)
let up = 0*vector(4)
let settled = 0*vector(4)
let terminal = 0*vector(4)
let supply = 0*vector(4)
let idd_off = 0*vector(2)

let k = 0
while k lt 4
  let range_now = range_of[k]
  let bit_now = code_bit_of[k]
  alterparam range_bit=$&range_now
  alterparam code0=$&bit_now
  alterparam code1=$&bit_now
  alterparam code2=$&bit_now
  alterparam code3=$&bit_now
  reset
  tran 20p 310n 0 20p
  let vdiff = v(pc) - v(pc_b)
  if k eq 0
    meas tran idd_en_low avg i(vdd) from=4n to=9.9n
    let idd_off[0] = idd_en_low
  end

  * FREQUENCY AND FINAL SWING
  meas tran span_now trig vdiff val=0 rise=1 td=270n targ vdiff val=0 rise=21 td=270n
  meas tran pp_a pp v(pc) from=280n to=310n
  meas tran pp_b pp v(pc_b) from=280n to=310n
  meas tran pp_early pp v(pc) from=250n to=280n
  meas tran supply_now avg v(vdd) from=280n to=310n
  let span[k] = span_now
  let swing_a[k] = pp_a
  let swing_b[k] = pp_b
  let supply[k] = supply_now
  if abs(pp_a/pp_early - 1) lt 0.01
    let settled[k] = 1
  else
    echo "record $&k: the swing still changes by more than 1% at the end of the record"
  end

  * START-UP
  * The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
  meas tran final pp vdiff from=280n to=310n
  let level = 0.9*final
  let up[k] = 10n
  let from = 10n
  while from lt 296n
    let to = from + 2n
    meas tran window pp vdiff from=$&from to=$&to
    if window lt level
      let up[k] = to
    end
    let from = to
  end

  * OFF SWITCH TERMINALS IN THE HIGH RANGE
  if range_now eq 0
    meas tran sw_a min v(xdut.xgen.xcore.xrange.sw_a) from=280n to=310n
    meas tran sw_b min v(xdut.xgen.xcore.xrange.sw_b) from=280n to=310n
    let index_a = 2*k
    let index_b = 2*k + 1
    let terminal[index_a] = sw_a
    let terminal[index_b] = sw_b
  end
  destroy
  let k = k + 1
end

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
