pcg range step: frequency and switch terminal settling after RANGE changes on the running generator

.param vdd=1.2 vcc=0.4
.param ten=10n
.csparam range_level={vdd}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b xdut.xgen.xcore.xrange.sw_a xdut.xgen.xcore.xrange.sw_b

* STEPS
* RANGE rises at 200 ns (low range) and falls at 2.2 us (high range). Its source is DC, so the
* transient is stopped at each step, the source altered and the transient resumed.
let step_low = 200n
let step_high = 2200n
let record_end = 4200n
stop when time > $&step_low
tran 20p $&record_end 0 20p
alter vrange dc = $&range_level
delete all
stop when time > $&step_high
resume
alter vrange dc = 0
delete all
resume

* WINDOWS
* Every 50 ns after each step, the frequency over 10 cycles and the mean of the off terminals over 10 ns.
* Intermediate measures go to measures.log in the run folder, so that the log holds only the figures.
let vdiff = v(pc) - v(pc_b)
let terminals = (v(xdut.xgen.xcore.xrange.sw_a) + v(xdut.xgen.xcore.xrange.sw_b))/2
let steps = vector(2)
let steps[0] = step_low
let steps[1] = step_high
let windows = 40
let freq = 0*vector(40)
let level = 0*vector(40)
let freq_settle = 0*vector(2)
let terminal_settle = 0*vector(2)
let freq_final = 0*vector(2)
let terminal_final = 0*vector(2)
let late = 0*vector(2)
let sw_a = v(xdut.xgen.xcore.xrange.sw_a)
let sw_b = v(xdut.xgen.xcore.xrange.sw_b)
let s = 0
while s lt 2
  let step_at = steps[s]
  let j = 0
  while j lt windows
    let from = step_at + 50n*j
    let to = from + 10n
    let span = 0
    meas tran span trig vdiff val=0 rise=1 td=$&from targ vdiff val=0 rise=11 td=$&from >> measures.log
    let freq[j] = 10/(span + (span eq 0))
    meas tran mean_level avg terminals from=$&from to=$&to >> measures.log
    let level[j] = mean_level
    let j = j + 1
  end

  * SETTLING
  * A quantity has settled 50 ns after the last window that is more than 1 MHz or 10 mV off the
  * last window before the next step.
  let last = windows - 1
  let freq_final[s] = freq[last]
  let terminal_final[s] = level[last]
  let j = 0
  while j lt last
    if abs(freq[j] - freq[last]) gt 1e6
      let freq_settle[s] = 50n*(j + 1)
    end
    if abs(level[j] - level[last]) gt 10m
      let terminal_settle[s] = 50n*(j + 1)
    end
    let j = j + 1
  end
  if freq_settle[s] gt 50n*(windows - 4) or terminal_settle[s] gt 50n*(windows - 4)
    let late[s] = 1
  end
  let s = s + 1
end

* LOWEST OFF TERMINAL
* The switch opens with its terminals near VSS, and the divider needs about a microsecond to lift them.
let early_end = step_high + 1u
meas tran low_a min sw_a from=$&step_high to=$&early_end >> measures.log
meas tran low_b min sw_b from=$&step_high to=$&early_end >> measures.log
let terminal_min_high_v = low_a
if low_b lt low_a
  let terminal_min_high_v = low_b
end

* FIGURES
let freq_low_mhz = freq_final[0]/1e6
let freq_settle_low_ns = 1e9*freq_settle[0]
let terminal_low_v = terminal_final[0]
let terminal_settle_low_ns = 1e9*terminal_settle[0]
let freq_high_mhz = freq_final[1]/1e6
let freq_settle_high_ns = 1e9*freq_settle[1]
let terminal_high_v = terminal_final[1]
let terminal_settle_high_ns = 1e9*terminal_settle[1]
print freq_low_mhz freq_settle_low_ns terminal_low_v terminal_settle_low_ns
print freq_high_mhz freq_settle_high_ns terminal_high_v terminal_settle_high_ns terminal_min_high_v
if late[0] or late[1]
  echo "a step settled less than 200 ns before the next, so its final values may still move"
end
.endc

.end
