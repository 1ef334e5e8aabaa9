pcg startup: net differential conductance at the DC point with EN high, every code in both ranges

.param vdd=1.2 vcc=0.4
.param range_bit=0 code0=0 code1=0 code2=0 code3=0 phase_dc=0.6
.option method=gear reltol=1e-4
.include cells.inc

* SUPPLIES, REFERENCE AND CONTROLS
* EN is held high from the start, so the operating point is the enabled one.
vdd vdd 0 {vdd}
vddd vddd 0 {vdd}
vcc vcc 0 {vcc}
vref_supply vref 0 {vdd}
bref vref iref i=20u*(temper+273.15)/300.15
rref vref iref 10meg
ven en 0 {vdd}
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
vdata_a din_a 0 0
vdata_b din_b 0 {vdd}
xdut pc pc_b en range code0 code1 code2 code3 iref din_a din_b dout_a dout_b clk clk_b vdd vddd vcc 0 pcg_top
itest pc pc_b dc 0 ac 1

* PAIRS ALONE
* A copy of pcg_pair with its own bias chain, held at the phases' DC level, gives the pairs' own conductance.
vpair vpair 0 {vdd}
bref_pair vpair iref_pair i=20u*(temper+273.15)/300.15
rref_pair vpair iref_pair 10meg
xpair_dac iref_pair 0 0 0 0 vpair ibias_pair ipair_pair igyr_pair vpair 0 pcg_dac
rgyr_pair igyr_pair 0 10k
rbias_pair ibias_pair 0 10k
xpair pair_a pair_b vpair ipair_pair vpair 0 pcg_pair
vpair_a pair_a 0 dc {phase_dc} ac 0.5
vpair_b pair_b 0 dc {phase_dc} ac 0.5 180

.control
save pc pc_b i(vpair_a) i(vpair_b)

* RESULTS
let net = 0*vector(32)
let pairs = 0*vector(32)
let freq = 0*vector(32)
let level = 0*vector(32)

let k = 0
while k lt 32
  let range_now = floor(k/16)
  let code = k - 16*range_now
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
  op
  let level[k] = (v(pc) + v(pc_b))/2
  destroy
  let dc_level = level[k]
  alterparam phase_dc=$&dc_level
  reset
  ac lin 361 300meg 1200meg
  * itest pulls its current out of PC, so the admittance is -1/(V(PC) - V(PC_B)).
  let y = -1/(v(pc) - v(pc_b))
  let susceptance = imag(y)
  let conductance = real(y)
  let y_pair = (i(vpair_b) - i(vpair_a))/2
  let conductance_pair = real(y_pair)
  meas ac zero when susceptance=0 cross=1 >> measures.log
  meas ac g_net find conductance at=$&zero >> measures.log
  meas ac g_pair find conductance_pair at=$&zero >> measures.log
  let net[k] = g_net
  let pairs[k] = g_pair
  let freq[k] = zero
  destroy
  let k = k + 1
end

* FIGURES
* The rest of the tank's loss is the net conductance less the pairs' own.
let rest = net - pairs
let ratio = -pairs/rest
let net_conductance_ms = 1e3*vecmax(net)
let pair_conductance_ms = 1e3*vecmax(pairs)
let rest_conductance_ms = 1e3*vecmax(rest)
let margin_ratio = vecmin(ratio)
let dc_level_min_v = vecmin(level)
let start_freq_min_mhz = 1e-6*vecmin(freq)
let start_freq_max_mhz = 1e-6*vecmax(freq)
print net_conductance_ms pair_conductance_ms rest_conductance_ms margin_ratio
print dc_level_min_v start_freq_min_mhz start_freq_max_mhz
.endc

.end
