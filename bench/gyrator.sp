pcg gyrator and DAC signoff bench

.include setting.inc
.param code = 0
.param fdrive = 572e6
.param vdd = 1.2 vcc = 0.4
.param lcoil = 30n

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ

.include ../cir/pcg_dac.sp
.include ../cir/pcg_gyrator.sp

.option method=gear reltol=1e-4

* SUPPLIES AND CONTROLS
VDDD vddd 0 {vdd}
VDDG vddg 0 {vdd}
VEN en 0 {vdd}
VC0 c0 0 {vdd*(code - 2*floor(code/2))}
VC1 c1 0 {vdd*(floor(code/2) - 2*floor(code/4))}
VC2 c2 0 {vdd*(floor(code/4) - 2*floor(code/8))}
VC3 c3 0 {vdd*floor(code/8)}
BIREF vddd iref I = 20u*(temper + 273.15)/300.15

* DUT
XDAC iref c0 c1 c2 c3 en ibias_dac vddd 0 pcg_dac
VIB ibias_dac ibias 0
XGYR pc pc_b ibias vddg 0 pcg_gyrator

* PHASE DRIVE
VPC spc 0 dc {vdd/2} ac 0.5 sin({vdd/2} {0.45*vdd} {fdrive} 0 0 0)
VPCB spcb 0 dc {vdd/2} ac 0.5 180 sin({vdd/2} {0.45*vdd} {fdrive} 0 0 180)
RPC spc pc 1
RPCB spcb pc_b 1

.control
set num_threads=1
save pc pc_b spc spcb vddg#branch vib#branch
let vamp = 0.9*1.2
let ltank = 30e-9
let gmin_all = 1e9
let codes = vector(3)
let codes[0] = 0
let codes[1] = 15
let codes[2] = code600
let x_res = vector(3)
let f_res = vector(3)
let need_res = vector(3)
let deliver_res = vector(3)
let bias_res = vector(3)
let supply_res = vector(3)
let k = 0
while k < 3
  let cc = codes[k]
  alterparam code = $&cc
  reset

  * small-signal admittance
  if k < 2
    ac dec 40 10meg 10g
    let ydiff = (i(vpcb) - i(vpc))/2
    let gre = real(ydiff)
    let gnow = vecmin(gre)
    if gnow < gmin_all
      let gmin_all = gnow
    end
    destroy
  end

  * large-signal x, two passes on the frequency
  let xg = 0.05*(cc + 2)
  let pass = 0
  while pass < 2
    let fd = 545e6*sqrt(1 + xg)
    alterparam fdrive = $&fd
    reset
    let tper = 1/fd
    let tstop = 20*tper
    let tstart = 10*tper
    let tstep = tper/100
    tran $&tstep $&tstop $&tstart
    linearize pc pc_b spc spcb vddg#branch vib#branch
    let idiff = ((v(spc) - v(pc)) - (v(spcb) - v(pc_b)))/2
    set fnow = $&fd
    let quad = 2*mean(idiff*cos(2*pi*$fnow*time))
    let xg = -quad*2*pi*fd*ltank/vamp
    let bias_res[k] = mean(vib#branch)
    let supply_res[k] = -mean(vddg#branch) + mean((v(spc) - v(pc)) + (v(spcb) - v(pc_b)))
    destroy
    let pass = pass + 1
  end
  let x_res[k] = xg
  let f_res[k] = fd
  let need_res[k] = vamp*xg/(2*pi*fd*ltank)

  * deliverable current at a quarter of the frequency
  let fslow = fd/4
  set fnow = $&fslow
  alterparam fdrive = $&fslow
  reset
  let tper = 1/fslow
  let tstop = 3*tper
  let tstep = tper/100
  tran $&tstep $&tstop $&tper
  linearize pc pc_b spc spcb
  let idiff = ((v(spc) - v(pc)) - (v(spcb) - v(pc_b)))/2
  let qlow = 2*mean(idiff*cos(2*pi*$fnow*time))
  let deliver_res[k] = abs(qlow)
  destroy
  let k = k + 1
end

let min_conductance_us = gmin_all*1e6
let x_code0 = x_res[0]
let x_code15 = x_res[1]
let x_code600 = x_res[2]
let f_code0_mhz = f_res[0]/1e6
let f_code15_mhz = f_res[1]/1e6
let f_code600_mhz = f_res[2]/1e6
* need is the fundamental current an ideal La would draw at the operating amplitude and frequency
let i_need_ma_code0 = need_res[0]*1e3
let i_need_ma_code15 = need_res[1]*1e3
let i_need_ma_code600 = need_res[2]*1e3
* deliver is the quadrature fundamental the gyrator gives at the same amplitude and a quarter of the frequency, where it limits
let i_deliver_ma_code0 = deliver_res[0]*1e3
let i_deliver_ma_code15 = deliver_res[1]*1e3
let i_deliver_ma_code600 = deliver_res[2]*1e3
let ibias_ua_code0 = bias_res[0]*1e6
let ibias_ua_code15 = bias_res[1]*1e6
let gyrator_ma = supply_res[2]*1e3
echo "min_conductance_us = $&min_conductance_us"
echo "x_code0 = $&x_code0"
echo "x_code15 = $&x_code15"
echo "x_code600 = $&x_code600"
echo "f_code0_mhz = $&f_code0_mhz"
echo "f_code15_mhz = $&f_code15_mhz"
echo "f_code600_mhz = $&f_code600_mhz"
echo "i_need_ma_code0 = $&i_need_ma_code0"
echo "i_deliver_ma_code0 = $&i_deliver_ma_code0"
echo "i_need_ma_code15 = $&i_need_ma_code15"
echo "i_deliver_ma_code15 = $&i_deliver_ma_code15"
echo "i_need_ma_code600 = $&i_need_ma_code600"
echo "i_deliver_ma_code600 = $&i_deliver_ma_code600"
echo "ibias_ua_code0 = $&ibias_ua_code0"
echo "ibias_ua_code15 = $&ibias_ua_code15"
echo "gyrator_ma = $&gyrator_ma"
.endc

.end
