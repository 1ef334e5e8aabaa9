pcg lumped: the core on an ideal load, band edges, x, swing and power

.param vdd=1.2 vcc=0.4
.param ten=10n
.param range_bit=0 code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include ../cir/pcg_pair.sp
.include ../cir/pcg_gyrator.sp
.include ../cir/pcg_range.sp
.include ../cir/pcg_detect.sp
.include ../cir/pcg_dac.sp
.include ../cir/pcg_coil.sp
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ

* SUPPLY, PTAT REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
vref_supply vref 0 {vdd}
bref vref iref i=20u*(temper+273.15)/300.15
rref vref iref 10meg
ven en_source 0 pwl(0 0 {ten} 0 {ten+50p} {vdd})
ren en_source en 100
vrange range_source 0 {vdd*range_bit}
rrange range_source range 100
vcode0 code0_source 0 {vdd*code0}
rcode0 code0_source code0 100
vcode1 code1_source 0 {vdd*code1}
rcode1 code1_source code1 100
vcode2 code2_source 0 {vdd*code2}
rcode2 code2_source code2 100
vcode3 code3_source 0 {vdd*code3}
rcode3 code3_source code3 100

* CORE, CELL BY CELL
* The gyrator and the coil sit behind 0 V sources, so their currents can be split into x and loss.
xdac iref code0 code1 code2 code3 en ibias ipair igyr vdd 0 pcg_dac
xpair pc pc_b en ipair vdd 0 pcg_pair
vgyr_a pc gyr_a 0
vgyr_b pc_b gyr_b 0
xgyrator gyr_a gyr_b ibias igyr eng en vdd 0 pcg_gyrator
xdetect pc pc_b en eng vdd 0 pcg_detect
xrange pc pc_b en range vdd 0 pcg_range

* COIL AND LOAD
* 5 pF of load a phase and 0.3 pF for the core's wiring
vcoil pc coil_a 0
xcoil coil_a pc_b pcg_coil
xload_a pc 0 cap_cmim w=59.44u l=59.44u
xload_b pc_b 0 cap_cmim w=59.44u l=59.44u

.control
set num_threads=1
save pc pc_b vdd i(vdd) i(vgyr_a) i(vgyr_b) i(vcoil) xgyrator.xa

* RECORDS
* 0 high range code 0, 1 high range code 15, 2 low range code 15, 3 low range code 0
let range_of = vector(4)
let range_of[0] = 0
let range_of[1] = 0
let range_of[2] = 1
let range_of[3] = 1
let code_of = vector(4)
let code_of[0] = 0
let code_of[1] = 15
let code_of[2] = 15
let code_of[3] = 0
let count = length(code_of)
let f_of = 0*vector(4)
let x_of = 0*vector(4)
let swing_of = 0*vector(4)
let power_of = 0*vector(4)

let k = 0
while k lt count
  let range_now = range_of[k]
  let code = code_of[k]
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam range_bit=$&range_now
  alterparam code0=$&bit0
  alterparam code1=$&bit1
  alterparam code2=$&bit2
  alterparam code3=$&bit3
  reset
  tran 20p 200n 0 20p
  let vd = v(pc) - v(pc_b)
  let ig = (i(vgyr_a) - i(vgyr_b))/2
  let il = i(vcoil)
  meas tran t_from when vd=0 rise=1 td=150n >> measures.log
  meas tran t_to when vd=0 rise=21 td=150n >> measures.log
  let w = 40*pi/(t_to - t_from)
  let vcos = vd*cos(w*time)
  let vsin = vd*sin(w*time)
  let icos = ig*cos(w*time)
  let isin = ig*sin(w*time)
  meas tran vc avg vcos from=$&t_from to=$&t_to >> measures.log
  meas tran vs avg vsin from=$&t_from to=$&t_to >> measures.log
  meas tran ic avg icos from=$&t_from to=$&t_to >> measures.log
  meas tran is avg isin from=$&t_from to=$&t_to >> measures.log
  meas tran pp_a pp v(pc) from=$&t_from to=$&t_to >> measures.log
  meas tran pp_b pp v(pc_b) from=$&t_from to=$&t_to >> measures.log
  meas tran pp_early pp v(pc) from=120n to=150n >> measures.log
  meas tran idd avg i(vdd) from=$&t_from to=$&t_to >> measures.log
  meas tran xa_pp pp v(xgyrator.xa) from=$&t_from to=$&t_to >> measures.log
  meas tran xa_mean avg v(xgyrator.xa) from=$&t_from to=$&t_to >> measures.log
  meas tran supply avg v(vdd) from=$&t_from to=$&t_to >> measures.log
  meas tran igyr_mean avg i(vgyr_a) from=$&t_from to=$&t_to >> measures.log
  let vmag = vc*vc + vs*vs
  let x = -w*30n*(ic*vs - is*vc)/vmag
  let g_ms = 1e3*(ic*vc + is*vs)/vmag
  let f_mhz = 1e-6*w/(2*pi)
  let f_tank_mhz = f_mhz/sqrt(1 + x)
  let swing_pct = 100*pp_a/supply
  if pp_b lt pp_a
    let swing_pct = 100*pp_b/supply
  end
  let drift_pct = 100*(pp_a/pp_early - 1)
  let power_mw = -1e3*idd*supply
  let gyr_ma = 2e3*igyr_mean
  echo "range $&range_now code $&code: f_mhz $&f_mhz x $&x g_ms $&g_ms f_tank_mhz $&f_tank_mhz"
  echo "range $&range_now code $&code: swing_pct $&swing_pct drift_pct $&drift_pct power_mw $&power_mw"
  echo "range $&range_now code $&code: gyr_ma $&gyr_ma xa_pp $&xa_pp xa_mean $&xa_mean"

  let f_of[k] = f_mhz
  let x_of[k] = x
  let swing_of[k] = swing_pct
  let power_of[k] = power_mw
  destroy
  let k = k + 1
end

* FIGURES
let f_high_code0_mhz = f_of[0]
let f_high_code15_mhz = f_of[1]
let f_low_code15_mhz = f_of[2]
let f_low_code0_mhz = f_of[3]
let overlap_mhz = f_low_code15_mhz - f_high_code0_mhz
let x_high_code0 = x_of[0]
let x_high_code15 = x_of[1]
let x_low_code15 = x_of[2]
let x_low_code0 = x_of[3]
let least_swing_pct = vecmin(swing_of)
let most_power_mw = vecmax(power_of)
print f_high_code0_mhz f_high_code15_mhz f_low_code15_mhz f_low_code0_mhz overlap_mhz
print x_high_code0 x_high_code15 x_low_code15 x_low_code0 least_swing_pct most_power_mw
.endc

.end
