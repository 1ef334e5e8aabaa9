pcg phase: PC to PC_B phase at the fixed 600 MHz setting

.param vdd=1.2 vcc=0.4
.param ten=10n
.csparam enable_at={ten}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b vdd
tran 20p 110n 0 20p
* Intermediate measures go to measures.log in the run folder, so that the log holds only the figures.
meas tran supply avg v(vdd) from=85n to=110n >> measures.log
let half = supply/2

* SETTLING
* The swing here is half the peak-to-peak of PC - PC_B, which is the swing of each phase when they are
* complementary. It has settled at the end of the last 2 ns window below 70% of VDD or more than 5% off
* the swing over the last 5 ns.
let vdiff = v(pc) - v(pc_b)
meas tran final_pp pp vdiff from=105n to=110n >> measures.log
let final = final_pp/2
let least_allowed = 0.7*supply
let settled_at = enable_at
let least = final
let windows = floor((105n - enable_at)/2n + 0.5)
let w = 0
while w lt windows
  let from = enable_at + 2n*w
  let to = from + 2n
  meas tran window_pp pp vdiff from=$&from to=$&to >> measures.log
  let swing = window_pp/2
  if swing lt least_allowed or abs(swing - final) gt 0.05*final
    let settled_at = to
  end
  if from ge 85n and swing lt least
    let least = swing
  end
  let w = w + 1
end

* PHASE OVER 10 CYCLES FROM 85 NS
* The phase is taken only while the swing stays above 70% of VDD, so the ring-down of a tank that never
* started gives none.
let span = 0
let rise_pc = 0
let rise_pc_b = 0
if (final ge least_allowed) and (least ge least_allowed)
  meas tran span trig v(pc) val=$&half rise=1 td=85n targ v(pc) val=$&half rise=11 td=85n >> measures.log
  meas tran rise_pc when v(pc)=$&half rise=1 td=85n >> measures.log
  meas tran rise_pc_b when v(pc_b)=$&half rise=1 td=$&rise_pc >> measures.log
end
if (span gt 0) and (rise_pc gt 85n) and (rise_pc_b gt rise_pc)
  let delay = rise_pc_b - rise_pc
  let phase_deg = 360*delay/(span/10)
  print phase_deg
else
  echo "phase_deg is not printed: the swing is below 70% of VDD somewhere after 85 ns"
end
if final ge least_allowed
  let settle_ns = 1e9*(settled_at - enable_at)
  print settle_ns
else
  echo "settle_ns is not printed: the swing never settled above 70% of VDD"
end
.endc

.end
