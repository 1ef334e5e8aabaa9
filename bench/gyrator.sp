pcg gyrator: stability, and large-signal x on the phases of the running generator

.param vdd=1.2 vcc=0.4
.param ten=10n range_bit=0 code0=0 code1=0 code2=0 code3=0 phase_b=180
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

* PROBE GYRATOR
* A copy of the gyrator with its own DAC is driven by buffered copies of PC and PC_B, so it sees exactly the waveform of
* the running tank at this corner and code while loading nothing. Its fundamental current gives La.
vprobe vprobe 0 {vdd}
bref_probe vprobe iref_probe i=20u*(temper+273.15)/300.15
rref_probe vprobe iref_probe 10meg
xprobe_dac iref_probe code0 code1 code2 code3 vprobe ibias_probe vprobe igyr_probe vprobe 0 pcg_dac
xprobe pc_copy pc_b_copy ibias_probe igyr_probe vprobe vprobe vprobe 0 pcg_gyrator
epc pc_copy 0 pc 0 1
epc_b pc_b_copy 0 pc_b 0 1

* SMALL-SIGNAL GYRATOR
* Enabled and biased at mid-rail, driven differentially (phase_b=180) or in common mode (phase_b=0).
vsmall vsmall 0 {vdd}
bref_small vsmall iref_small i=20u*(temper+273.15)/300.15
rref_small vsmall iref_small 10meg
xsmall_dac iref_small code0 code1 code2 code3 vsmall ibias_small vsmall igyr_small vsmall 0 pcg_dac
xsmall ac_a ac_b ibias_small igyr_small vsmall vsmall vsmall 0 pcg_gyrator
vac_a ac_a 0 dc {vdd/2} ac 0.5
vac_b ac_b 0 dc {vdd/2} ac 0.5 {phase_b}

.control
save pc pc_b vdd i(epc) i(epc_b) i(vac_a) i(vac_b)

* RESULTS
let x_of = 0*vector(2)
let g_of = 0*vector(2)
let f_of = 0*vector(2)
let amplitude_of = 0*vector(2)
let diff_min = 0*vector(2)
let cm_min = 0*vector(2)
let ltank = 30e-9
let running = 0*vector(2)

let k = 0
while k lt 2
  let bit_now = k
  alterparam code0=$&bit_now
  alterparam code1=$&bit_now
  alterparam code2=$&bit_now
  alterparam code3=$&bit_now

  * ADMITTANCE, DIFFERENTIAL AND COMMON MODE
  alterparam phase_b=180
  reset
  ac dec 40 10meg 10g
  let ydiff = (i(vac_b) - i(vac_a))/2
  let diff_min[k] = vecmin(real(ydiff))
  destroy
  alterparam phase_b=0
  reset
  ac dec 40 10meg 10g
  let ycm = -(i(vac_a) + i(vac_b))/0.5
  let cm_min[k] = vecmin(real(ycm))
  destroy

  * LARGE SIGNAL ON THE RUNNING TANK
  alterparam phase_b=180
  reset
  tran 10p 140n 0 10p
  linearize pc pc_b vdd i(epc) i(epc_b)
  meas tran supply avg v(vdd) from=110n to=140n >> measures.log
  let vd = v(pc) - v(pc_b)
  let id = (i(epc_b) - i(epc))/2
  let t_from = 0
  let t_to = 0
  meas tran t_from when vd=0 rise=1 td=110n >> measures.log
  meas tran t_to when vd=0 rise=11 td=110n >> measures.log
  meas tran amplitude pp vd from=$&t_from to=$&t_to >> measures.log
  let w = 20*pi/(t_to - t_from)
  let vcos = vd*cos(w*time)
  let vsin = vd*sin(w*time)
  let icos = id*cos(w*time)
  let isin = id*sin(w*time)
  meas tran vc avg vcos from=$&t_from to=$&t_to >> measures.log
  meas tran vs avg vsin from=$&t_from to=$&t_to >> measures.log
  meas tran ic avg icos from=$&t_from to=$&t_to >> measures.log
  meas tran is avg isin from=$&t_from to=$&t_to >> measures.log
  let vmag = vc*vc + vs*vs
  let g_of[k] = (ic*vc + is*vs)/vmag
  let x_of[k] = -w*ltank*(ic*vs - is*vc)/vmag
  let f_of[k] = w/(2*pi)
  let amplitude_of[k] = amplitude
  * A failed crossing keeps its old value, so a record counts only with both crossings and half the supply of swing.
  if (t_from gt 0) and (t_to gt t_from) and (amplitude gt supply)
    let running[k] = 1
  end
  destroy
  let k = k + 1
end

* FIGURES
let min_conductance_us = 1e6*vecmin(diff_min)
let cm_conductance_us = 1e6*vecmin(cm_min)
print min_conductance_us cm_conductance_us
if mean(running) eq 1
  let x_code0 = x_of[0]
  let x_code15 = x_of[1]
  let g_code0_ms = 1e3*g_of[0]
  let g_code15_ms = 1e3*g_of[1]
  let f_code0_mhz = 1e-6*f_of[0]
  let f_code15_mhz = 1e-6*f_of[1]
  * The tank alone rings at f0/sqrt(1 + x0), so the frequencies imply x at code 15.
  let x_implied_code15 = (f_of[1]/f_of[0])^2*(1 + x_of[0]) - 1
  let x_agreement_pct = 100*abs(x_code15/x_implied_code15 - 1)
  print x_code0 x_code15 x_implied_code15 x_agreement_pct
  print g_code0_ms g_code15_ms f_code0_mhz f_code15_mhz
else
  echo "x and its agreement are not printed: the tank did not run in both records"
end
.endc

.end
