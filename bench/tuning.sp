pcg tuning: band edges, swing and start-up from the clamped state, kicks of the running tank, and a restart after disabling

.param vdd=1.2 vcc=0.4
.param ten=10n
.csparam enable_at={ten}
.csparam enable_level={vdd}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

* KICKS
* Norton sources with 1 Mohm across them step the current into both phases, and a 400 ohm load
* across the tank for about 2 ns collapses the swing. The load draws its current in proportion to
* PC - PC_B, so the swing falls by the same fraction at any phase of the oscillation. The common mode
* moves by 2 to 5% of VDD and the swing falls by 15 to 35%, well clear of the bands that time the
* decays, while a 4 mS load, which took over half of the swing at slow_hot, slowed the recovery there.
.param kick_common=400u kick_conductance=2.5m
.param common_at=201n amplitude_at=228n
.csparam common_at={common_at}
.csparam amplitude_at={amplitude_at}
ikick_pc 0 pc pwl(0 0 {common_at} 0 {common_at+1n} {kick_common})
rkick_pc pc 0 1meg
ikick_pc_b 0 pc_b pwl(0 0 {common_at} 0 {common_at+1n} {kick_common})
rkick_pc_b pc_b 0 1meg
vkick kick_gate 0 pwl(0 0 {amplitude_at} 0 {amplitude_at+1n} 1 {amplitude_at+2n} 1 {amplitude_at+3n} 0)
bkick pc pc_b i={kick_conductance}*v(kick_gate)*(v(pc)-v(pc_b))

.control
save pc pc_b vdd i(vdd) i(vcc)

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
* Intermediate measures go to measures.log in the run folder, so that the log holds only the figures.
let span = 0*vector(4)
let swing_a = 0*vector(4)
let swing_b = 0*vector(4)
let swing_diff = 0*vector(4)
let swing_common = 0*vector(4)
let up = 0*vector(4)
let settled = 0*vector(4)
let supply = 0*vector(4)
let idd_off = 0*vector(2)
let common_ns = 0*vector(4)
let common_ok = 0*vector(4)
let amplitude_ns = 0*vector(4)
let amplitude_ok = 0*vector(4)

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
  tran 20p 260n 0 20p
  let vdiff = v(pc) - v(pc_b)
  let vcommon = (v(pc) + v(pc_b))/2
  if k eq 0
    meas tran idd_en_low avg i(vdd) from=4n to=9.9n >> measures.log
    let idd_off[0] = idd_en_low
  end

  * FREQUENCY AND FINAL SWING
  let span_now = 0
  meas tran span_now trig vdiff val=0 rise=1 td=170n targ vdiff val=0 rise=11 td=170n >> measures.log
  meas tran pp_a pp v(pc) from=170n to=200n >> measures.log
  meas tran pp_b pp v(pc_b) from=170n to=200n >> measures.log
  meas tran pp_early pp v(pc) from=140n to=170n >> measures.log
  meas tran pp_diff pp vdiff from=170n to=200n >> measures.log
  meas tran pp_common pp vcommon from=170n to=200n >> measures.log
  meas tran supply_now avg v(vdd) from=170n to=200n >> measures.log
  let span[k] = span_now
  let swing_a[k] = pp_a
  let swing_b[k] = pp_b
  let swing_diff[k] = pp_diff/2
  let swing_common[k] = pp_common
  let supply[k] = supply_now
  if abs(pp_a - pp_early) lt 0.01*pp_early
    let settled[k] = 1
  else
    echo "record $&k: the swing still changes by more than 1% at the end of the record"
  end

  * START-UP
  * The last 2 ns window whose differential swing is below 90% of the final one ends the start-up.
  meas tran final pp vdiff from=170n to=200n >> measures.log
  let level = 0.9*final
  let up[k] = enable_at
  let w = 0
  while w lt 90
    let from = enable_at + 2n*w
    let to = from + 2n
    meas tran window pp vdiff from=$&from to=$&to >> measures.log
    if window lt level
      let up[k] = to
    end
    let w = w + 1
  end

  * KICKS
  * Windows of one period, stepped by half a period, follow the mean common mode after the step
  * and the swing after the collapse. A decay counts only if it ends three periods before the next
  * kick or the end of the record, and those last three periods give the value that it settles to.
  let period = span_now/10
  let swings = (span_now gt 0) and (pp_diff/2 ge 0.5*supply_now)
  if swings
    let from = common_at - 3*period
    meas tran common_before avg vcommon from=$&from to=$&common_at >> measures.log
    let from = amplitude_at - 3*period
    meas tran common_after avg vcommon from=$&from to=$&amplitude_at >> measures.log
    meas tran swing_before pp vdiff from=$&from to=$&amplitude_at >> measures.log
    let shift = common_after - common_before
    let band = 0.1*abs(shift)
    let last_out = common_at
    let to = common_at + period
    while to le amplitude_at
      let from = to - period
      meas tran common_window avg vcommon from=$&from to=$&to >> measures.log
      if abs(common_window - common_after) gt band
        let last_out = to
      end
      let to = to + period/2
    end
    let common_ns[k] = 1e9*(last_out - common_at)
    let shift_mv = 1e3*shift
    let common_ok[k] = (abs(shift) ge 0.005*supply_now) and (last_out le amplitude_at - 3*period)

    let least = swing_before
    let last_out = amplitude_at
    let to = amplitude_at + period
    while to le 260n
      let from = to - period
      meas tran swing_window pp vdiff from=$&from to=$&to >> measures.log
      if swing_window lt least
        let least = swing_window
      end
      if abs(swing_window - swing_before) gt 0.05*swing_before
        let last_out = to
      end
      let to = to + period/2
    end
    let amplitude_ns[k] = 1e9*(last_out - amplitude_at)
    let least_pct = 100*least/swing_before
    let amplitude_ok[k] = (least lt 0.9*swing_before) and (last_out le 260n - 3*period)
    let common_now = common_ns[k]
    let amplitude_now = amplitude_ns[k]
    echo "record $&k: common mode moved $&shift_mv mV and settled within 10% of that $&common_now ns after the step" >> measures.log
    echo "record $&k: swing fell to $&least_pct% and returned within 5% $&amplitude_now ns after the kick" >> measures.log
    if common_ok[k] eq 0
      echo "record $&k: the common mode moved by less than 0.5% of VDD or had not settled three periods before the kick"
    end
    if amplitude_ok[k] eq 0
      echo "record $&k: the swing fell by less than 10% or had not returned three periods before the end"
    end
  else
    echo "record $&k: the tank swings less than half of VDD, so it is not kicked"
  end

  destroy
  let k = k + 1
end

* DISABLE AND RESTART
* One record at the 600 MHz setting: EN rises at 10 ns, falls at 100 ns while the tank runs and rises
* again at 150 ns. The disabled currents are read 40 to 50 ns after EN falls.
let code_now = code600
let bit0 = code_now - 2*floor(code_now/2)
let bit1 = floor(code_now/2) - 2*floor(code_now/4)
let bit2 = floor(code_now/4) - 2*floor(code_now/8)
let bit3 = floor(code_now/8)
let range_now = range600
alterparam range_bit=$&range_now
* The kicks are moved past the end of this record.
alterparam common_at=1
alterparam amplitude_at=1
alterparam code0=$&bit0
alterparam code1=$&bit1
alterparam code2=$&bit2
alterparam code3=$&bit3
reset
let on_at = enable_at + 50p
alter @ven[pwl] = [ 0 0 $&enable_at 0 $&on_at $&enable_level 100n $&enable_level 100.05n 0 150n 0 150.05n $&enable_level ]
tran 20p 250n 0 20p
let vdiff = v(pc) - v(pc_b)
meas tran running_pp pp vdiff from=90n to=100n >> measures.log
meas tran record_supply avg v(vdd) from=90n to=100n >> measures.log
meas tran idd_off_avg avg i(vdd) from=140n to=150n >> measures.log
meas tran icc_off_avg avg i(vcc) from=140n to=150n >> measures.log
meas tran off_pp pp vdiff from=140n to=150n >> measures.log
let ran = (running_pp/2) ge (0.7*record_supply)

* The restart ends with the last 2 ns window below 90% of the swing before EN fell.
let level = 0.9*running_pp
let back_at = 150n
let w = 0
while w lt 50
  let from = 150n + 2n*w
  let to = from + 2n
  meas tran window pp vdiff from=$&from to=$&to >> measures.log
  if window lt level
    let back_at = to
  end
  let w = w + 1
end
let came_back = ran and (back_at lt 248n)

* FIGURES
let freq = 10e-6/(span + (span eq 0))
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
let diff_swing_pct = 100*vecmin(swing_diff/supply)
let cm_swing_pct = 100*vecmax(swing_common/supply)
let startup_ns = 1e9*(vecmax(up) - enable_at)
let idd_powerup_ua = -1e6*idd_off[0]
let unsettled_records = 4 - 4*mean(settled)
if vecmin(span) gt 0
  print f_high_code0_mhz f_high_code15_mhz f_low_code0_mhz f_low_code15_mhz
  print low_min_mhz high_max_mhz overlap_mhz
else
  echo "the band edges and overlap_mhz are not printed: a record has no 11 rising crossings after 200 ns"
end
print idd_powerup_ua unsettled_records
* A record whose swing has not settled gives no swing or start-up figure, so those rows fail.
if unsettled_records eq 0
  print swing_pct diff_swing_pct cm_swing_pct startup_ns
else
  echo "swing_pct, diff_swing_pct, cm_swing_pct and startup_ns are not printed: a record had not settled"
end
if vecmin(common_ok) gt 0
  let kick_common_ns = vecmax(common_ns)
  print kick_common_ns
else
  echo "kick_common_ns is not printed: the common mode of a record could not be measured"
end
if vecmin(amplitude_ok) gt 0
  let kick_amplitude_ns = vecmax(amplitude_ns)
  print kick_amplitude_ns
else
  echo "kick_amplitude_ns is not printed: the swing of a record could not be measured"
end
if ran
  let idd_disabled_ua = -1e6*idd_off_avg
  let icc_disabled_ua = -1e6*icc_off_avg
  let disabled_swing_pct = 100*off_pp/(2*record_supply)
  print idd_disabled_ua icc_disabled_ua disabled_swing_pct
else
  echo "idd_disabled_ua, icc_disabled_ua, disabled_swing_pct and restart_ns are not printed: the generator was not running when EN fell"
end
if came_back
  let restart_ns = 1e9*(back_at - 150n)
  print restart_ns
end
if ran and not came_back
  echo "restart_ns is not printed: the swing did not come back to 90% within 98 ns of EN rising again"
end
.endc

.end
