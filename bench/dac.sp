pcg dac: IBIAS at every code into the gyrator's bias diode, with IPAIR and IGYR on their own diodes

.param vdd=1.2 vcc=0.4
.param code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include cells.inc

* SUPPLIES, REFERENCE AND CONTROLS
vdd vdd 0 {vdd}
vref_supply vref 0 {vdd}
bref vref iref i=20u*(temper+273.15)/300.15
rref vref iref 10meg
ven en_source 0 {vdd}
ren en_source en 100
vcode0 code0_source 0 {vdd*code0}
rcode0 code0_source code0 100
vcode1 code1_source 0 {vdd*code1}
rcode1 code1_source code1 100
vcode2 code2_source 0 {vdd*code2}
rcode2 code2_source code2 100
vcode3 code3_source 0 {vdd*code3}
rcode3 code3_source code3 100

* DAC
xdac iref code0 code1 code2 code3 en ibias_out ipair igyr vdd 0 pcg_dac

* LOADS OF THE CORE
* The diodes are those of pcg_gyrator (XMB, XMG) and pcg_pair (XN3). The rest of each net in the core is gates and
* pull-downs that are off while EN is high, so at DC each current reaches its diode alone.
vibias ibias_out ibias 0
xmb ibias ibias 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vigyr igyr igyr_diode 0
xmg igyr_diode igyr_diode 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u
vipair ipair ipair_diode 0
xn3 ipair_diode ipair_diode 0 0 sg13_lv_nmos w=1u l=0.13u ng=1 as=0.29p ad=0.29p ps=2.58u pd=2.58u

.control
save i(vibias) i(vigyr) i(vipair) v(ibias)

* RESULTS
let bias = 0*vector(16)
let gyrator = 0*vector(16)
let pair = 0*vector(16)
let level = 0*vector(16)
let solved = 0*vector(16)

let code = 0
while code lt 16
  let bit0 = code - 2*floor(code/2)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit3 = floor(code/8)
  alterparam code0=$&bit0
  alterparam code1=$&bit1
  alterparam code2=$&bit2
  alterparam code3=$&bit3
  reset
  op
  * A failed operating point still makes a plot, but its vectors are empty.
  if length(i(vibias)) eq 1
    let solved[code] = 1
    let bias[code] = i(vibias)
    let gyrator[code] = i(vigyr)
    let pair[code] = i(vipair)
    let level[code] = v(ibias)
    let bias_ua = 1e6*bias[code]
    echo "code $&code: ibias $&bias_ua uA" >> measures.log
  else
    echo "code $&code: no operating point"
  end
  destroy
  let code = code + 1
end

* STEPS
let steps = 0*vector(15)
let k = 0
while k lt 15
  let steps[k] = bias[k + 1] - bias[k]
  let k = k + 1
end
let mean_step = (bias[15] - bias[0])/15

* FIGURES
if vecmin(solved) eq 1
  let ibias_code0_ua = 1e6*bias[0]
  let ibias_code15_ua = 1e6*bias[15]
  let mean_step_ua = 1e6*mean_step
  let least_step_lsb = vecmin(steps)/mean_step
  let largest_step_lsb = vecmax(steps)/mean_step
  let ipair_ua = 1e6*mean(pair)
  let igyr_ua = 1e6*mean(gyrator)
  let ibias_level_max_v = vecmax(level)
  print ibias_code0_ua ibias_code15_ua mean_step_ua
  print least_step_lsb largest_step_lsb
  print ipair_ua igyr_ua ibias_level_max_v
else
  echo "ibias_code0_ua, ibias_code15_ua and least_step_lsb are not printed: a code found no operating point"
end
.endc

.end
