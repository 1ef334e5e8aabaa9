pcg range step: switch terminals and frequency after EN rises in the high range and after RANGE changes

.param vdd=1.2 vcc=0.4
.param ten=10n
.csparam range_level={vdd}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b vdd xdut.xgen.xcore.xrange.sw_a xdut.xgen.xcore.xrange.sw_b

* STEPS
* EN rises at 10 ns in the high range, RANGE rises at 250 ns (low range), falls at 450 ns (high range) and
* pulses high for 20 ns at 600 ns, shorter than the precharge's delays. Its source is DC, so the transient is
* stopped at each step, the source altered and the transient resumed.
let step_low = 250n
let step_high = 450n
let pulse_on = 600n
let pulse_off = 620n
let record_end = 800n
stop when time > $&step_low
tran 20p $&record_end 0 20p
alter vrange dc = $&range_level
delete all
stop when time > $&step_high
resume
alter vrange dc = 0
delete all
stop when time > $&pulse_on
resume
alter vrange dc = $&range_level
delete all
stop when time > $&pulse_off
resume
alter vrange dc = 0
delete all
resume

* WINDOWS
* Every 10 ns after each event, the frequency over 5 cycles and the mean of the off terminals over 10 ns.
* Intermediate measures go to measures.log in the run folder, so that the log holds only the figures.
let vdiff = v(pc) - v(pc_b)
let sw_a = v(xdut.xgen.xcore.xrange.sw_a)
let sw_b = v(xdut.xgen.xcore.xrange.sw_b)
let terminals = (sw_a + sw_b)/2
let events = vector(4)
let events[0] = 10n
let events[1] = step_low
let events[2] = step_high
let events[3] = pulse_off
let ends = vector(4)
let ends[0] = step_low
let ends[1] = step_high
let ends[2] = pulse_on
let ends[3] = record_end
let freq_final = 0*vector(4)
let freq_settle = 0*vector(4)
let terminal_final = 0*vector(4)
let terminal_settle = 0*vector(4)
let terminal_min = 0*vector(4)
meas tran supply avg v(vdd) from=10n to=$&record_end >> measures.log
let s = 0
while s lt 4
  let start = events[s]
  let windows = floor((ends[s] - start)/10n) - 1
  let last_from = start + 10n*(windows - 1)
  let last_to = last_from + 10n
  meas tran final_level avg terminals from=$&last_from to=$&last_to >> measures.log
  let span = 0
  meas tran span trig vdiff val=0 rise=1 td=$&last_from targ vdiff val=0 rise=6 td=$&last_from >> measures.log
  let final_freq = 5/(span + (span eq 0))
  meas tran low_a min sw_a from=$&start to=$&last_to >> measures.log
  meas tran low_b min sw_b from=$&start to=$&last_to >> measures.log
  let terminal_min[s] = low_a
  if low_b lt low_a
    let terminal_min[s] = low_b
  end

  * SETTLING
  * The frequency has settled at the end of the last window more than 1 MHz off the final one. The off
  * terminals have settled at the end of the last window whose mean is more than 10% of VDD off mid-rail,
  * and the low range's at the end of the last window more than 10 mV above VSS.
  let target = supply/2
  let tolerance = 0.1*supply
  if s eq 1
    let target = 0
    let tolerance = 10m
  end
  let j = 0
  while j lt windows - 1
    let from = start + 10n*j
    let to = from + 10n
    meas tran level avg terminals from=$&from to=$&to >> measures.log
    if abs(level - target) gt tolerance
      let terminal_settle[s] = to - start
    end
    let span = 0
    meas tran span trig vdiff val=0 rise=1 td=$&from targ vdiff val=0 rise=6 td=$&from >> measures.log
    if abs(5/(span + (span eq 0)) - final_freq) gt 1e6
      let freq_settle[s] = to - start
    end
    let j = j + 1
  end
  let freq_final[s] = final_freq
  let terminal_final[s] = final_level
  if freq_settle[s] ge 10n*(windows - 2) or terminal_settle[s] ge 10n*(windows - 2)
    echo "event $&s settled less than 20 ns before the next, so its final values may still move"
  end
  let s = s + 1
end

* FIGURES
let freq_enable_mhz = freq_final[0]/1e6
let freq_low_mhz = freq_final[1]/1e6
let freq_high_mhz = freq_final[2]/1e6
let freq_settle_low_ns = 1e9*freq_settle[1]
let freq_settle_high_ns = 1e9*freq_settle[2]
let terminal_enable_v = terminal_final[0]
let terminal_low_v = terminal_final[1]
let terminal_high_v = terminal_final[2]
let terminal_settle_enable_ns = 1e9*terminal_settle[0]
let terminal_settle_low_ns = 1e9*terminal_settle[1]
let terminal_settle_high_ns = 1e9*terminal_settle[2]
let terminal_min_enable_v = terminal_min[0]
let terminal_min_high_v = terminal_min[2]
let terminal_pulse_v = terminal_final[3]
let terminal_settle_pulse_ns = 1e9*terminal_settle[3]
let terminal_min_pulse_v = terminal_min[3]
print freq_enable_mhz terminal_enable_v terminal_settle_enable_ns terminal_min_enable_v
print freq_low_mhz freq_settle_low_ns terminal_low_v terminal_settle_low_ns
print freq_high_mhz freq_settle_high_ns terminal_high_v terminal_settle_high_ns terminal_min_high_v
print terminal_pulse_v terminal_settle_pulse_ns terminal_min_pulse_v
.endc

.end
