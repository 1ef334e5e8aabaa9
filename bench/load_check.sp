SBL load check of pcg_load on sinusoidal power clocks
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib" mos_tt
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib" cap_typ
.lib "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib" res_typ
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
.include ../cir/sbl_buf.sp
.include ../cir/sbl_conv.sp
.include ../cir/sbl_saff.sp
.include ../cir/pcg_clkbuf.sp
.include ../cir/pcg_load.sp

.param vdd=1.2 vcc=0.4
.param freq=600e6 tper={1/freq}
.option method=gear reltol=1e-4

* SUPPLIES
VDDD vddd 0 {vdd}
VCC vcc 0 {vcc}
VLOGIC vlogic 0 {vdd} ; data buffers kept off VDDD so the load power stays separate

* POWER CLOCKS
VPC pc_src 0 SIN({vdd/2} {0.45*vdd} {freq} 0 0 -90)
RPC pc_src pc_r 1
VMPC pc_r pc 0
VPC_B pc_b_src 0 SIN({vdd/2} {0.45*vdd} {freq} 0 0 90)
RPC_B pc_b_src pc_b_r 1
VMPC_B pc_b_r pc_b 0

* DATA
* Bit k of chain A is launched a little after PC rises through mid swing, and chain B half a period later.
VDATA_A data_a 0 PWL(
+ 0 0
+ {0.25*tper+0*tper+75p} 0
+ {0.25*tper+0*tper+125p} {vdd}
+ {0.25*tper+1*tper+75p} {vdd}
+ {0.25*tper+1*tper+125p} 0
+ {0.25*tper+2*tper+75p} 0
+ {0.25*tper+2*tper+125p} {vdd}
+ {0.25*tper+4*tper+75p} {vdd}
+ {0.25*tper+4*tper+125p} 0
+ {0.25*tper+6*tper+75p} 0
+ {0.25*tper+6*tper+125p} {vdd}
+ {0.25*tper+7*tper+75p} {vdd}
+ {0.25*tper+7*tper+125p} 0
+ {0.25*tper+8*tper+75p} 0
+ {0.25*tper+8*tper+125p} {vdd}
+ {0.25*tper+11*tper+75p} {vdd}
+ {0.25*tper+11*tper+125p} 0
+ {0.25*tper+14*tper+75p} 0
+ {0.25*tper+14*tper+125p} {vdd}
+ {0.25*tper+15*tper+75p} {vdd}
+ {0.25*tper+15*tper+125p} 0
+ {0.25*tper+17*tper+75p} 0
+ {0.25*tper+17*tper+125p} {vdd}
+ {0.25*tper+19*tper+75p} {vdd}
+ {0.25*tper+19*tper+125p} 0
+ {0.25*tper+20*tper+75p} 0
+ {0.25*tper+20*tper+125p} {vdd}
+ {0.25*tper+21*tper+75p} {vdd}
+ {0.25*tper+21*tper+125p} 0
+ {0.25*tper+23*tper+75p} 0
+ {0.25*tper+23*tper+125p} {vdd}
+ )
VDATA_B data_b 0 PWL(
+ 0 0
+ {0.75*tper+1*tper+75p} 0
+ {0.75*tper+1*tper+125p} {vdd}
+ {0.75*tper+3*tper+75p} {vdd}
+ {0.75*tper+3*tper+125p} 0
+ {0.75*tper+4*tper+75p} 0
+ {0.75*tper+4*tper+125p} {vdd}
+ {0.75*tper+5*tper+75p} {vdd}
+ {0.75*tper+5*tper+125p} 0
+ {0.75*tper+8*tper+75p} 0
+ {0.75*tper+8*tper+125p} {vdd}
+ {0.75*tper+10*tper+75p} {vdd}
+ {0.75*tper+10*tper+125p} 0
+ {0.75*tper+11*tper+75p} 0
+ {0.75*tper+11*tper+125p} {vdd}
+ {0.75*tper+14*tper+75p} {vdd}
+ {0.75*tper+14*tper+125p} 0
+ {0.75*tper+16*tper+75p} 0
+ {0.75*tper+16*tper+125p} {vdd}
+ {0.75*tper+17*tper+75p} {vdd}
+ {0.75*tper+17*tper+125p} 0
+ {0.75*tper+18*tper+75p} 0
+ {0.75*tper+18*tper+125p} {vdd}
+ {0.75*tper+19*tper+75p} {vdd}
+ {0.75*tper+19*tper+125p} 0
+ {0.75*tper+21*tper+75p} 0
+ {0.75*tper+21*tper+125p} {vdd}
+ {0.75*tper+23*tper+75p} {vdd}
+ {0.75*tper+23*tper+125p} 0
+ )
XDRV_A din_a data_a vlogic 0 sg13g2_buf_1
XDRV_B din_b data_b vlogic 0 sg13g2_buf_1

* LOAD
XLOAD pc pc_b din_a din_b dout_a dout_b clk clk_b vddd vcc 0 pcg_load
XRD_A rd_a dout_a vlogic 0 sg13g2_buf_1
XRD_B rd_b dout_b vlogic 0 sg13g2_buf_1
XRD_CLK rd_clk clk vlogic 0 sg13g2_buf_1
XRD_CLK_B rd_clk_b clk_b vlogic 0 sg13g2_buf_1

.save v(pc) v(pc_b) v(pc_src) v(pc_b_src) v(din_a) v(din_b) v(dout_a) v(dout_b) v(clk) v(clk_b)
.save v(vddd) v(vcc) i(vmpc) i(vmpc_b) i(vpc) i(vpc_b) i(vddd) i(vcc)
.save v(xload.xconv_a.eval) v(xload.xconv_a.eval_b) v(xload.xconv_b.eval) v(xload.xconv_b.eval_b)
.save v(xload.a4) v(xload.a4_b) v(xload.b4) v(xload.b4_b) v(xload.xsaff_a.s_b) v(xload.xsaff_a.r_b)

.control
compose pat_a values 1 0 1 1 0 0 1 0 1 1 1 0 0 0 1 0 0 1 1 0 1 0 0 1
compose pat_b values 0 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0 1 0 1 0 0 1 1 0
compose freqs values 600e6 560e6 640e6
let nbits = length(pat_a)
let latency = 3
let run = 0
while run < 3
  let f = freqs[run]
  let tper = 1/f
  let tstop = (nbits + latency + 1)*tper
  alterparam freq = $&f
  reset
  tran 2p $&tstop 0 5p

  * EFFECTIVE CAPACITANCE
  let t0 = (nbits + latency - 19)*tper
  let t1 = (nbits + latency + 1)*tper
  let dv = deriv(v(pc))
  let num = i(vmpc)*dv
  let den = dv*dv
  meas tran num_avg avg num from=$&t0 to=$&t1 >> measures.log
  meas tran den_avg avg den from=$&t0 to=$&t1 >> measures.log
  let c_pc = num_avg/den_avg
  let dv_b = deriv(v(pc_b))
  let num_b = i(vmpc_b)*dv_b
  let den_b = dv_b*dv_b
  meas tran num_b_avg avg num_b from=$&t0 to=$&t1 >> measures.log
  meas tran den_b_avg avg den_b from=$&t0 to=$&t1 >> measures.log
  let c_pc_b = num_b_avg/den_b_avg
  let mismatch = 200*abs(c_pc - c_pc_b)/(c_pc + c_pc_b)

  * POWER
  let p_vddd_v = -v(vddd)*i(vddd)
  let p_vcc_v = -v(vcc)*i(vcc)
  let p_clk_v = -v(pc_src)*i(vpc) - v(pc_b_src)*i(vpc_b)
  meas tran p_vddd avg p_vddd_v from=$&t0 to=$&t1 >> measures.log
  meas tran p_vcc avg p_vcc_v from=$&t0 to=$&t1 >> measures.log
  meas tran p_clk avg p_clk_v from=$&t0 to=$&t1 >> measures.log

  * BIT CHECK
  let good_a = 0
  let good_b = 0
  let k = 0
  while k < nbits
    let ta = (0.25 + k + latency)*tper
    let tb = (0.75 + k + latency)*tper
    meas tran qa find v(dout_a) at=$&ta >> measures.log
    meas tran qb find v(dout_b) at=$&tb >> measures.log
    if (qa > 0.6) = pat_a[k]
      let good_a = good_a + 1
    end
    if (qb > 0.6) = pat_b[k]
      let good_b = good_b + 1
    end
    let k = k + 1
  end

  * SETUP MARGIN
  let evsum_a = v(xload.xconv_a.eval) + v(xload.xconv_a.eval_b)
  let evsum_b = v(xload.xconv_b.eval) + v(xload.xconv_b.eval_b)
  let tfrom = 4*tper
  meas tran tdin_a when v(din_a)=0.6 cross=1 from=$&tfrom >> measures.log
  meas tran tclose_a when evsum_a=0.6 fall=1 from=$&tdin_a >> measures.log
  meas tran tdin_b when v(din_b)=0.6 cross=1 from=$&tfrom >> measures.log
  meas tran tclose_b when evsum_b=0.6 fall=1 from=$&tdin_b >> measures.log

  * SAFF RESOLUTION
  meas tran tclk_b when v(clk_b)=0.6 rise=8 >> measures.log
  meas tran tres_a when v(xload.xsaff_a.s_b)=0.6 fall=1 from=$&tclk_b >> measures.log
  meas tran tres_a2 when v(xload.xsaff_a.r_b)=0.6 fall=1 from=$&tclk_b >> measures.log
  let saff_a_ps = 1e12*(min(tres_a, tres_a2) - tclk_b)

  let freq_mhz = f/1e6
  let c_pc_pf = c_pc*1e12
  let c_pc_b_pf = c_pc_b*1e12
  let setup_a_ps = (tclose_a - tdin_a)*1e12
  let setup_b_ps = (tclose_b - tdin_b)*1e12
  let p_vddd_uw = p_vddd*1e6
  let p_vcc_uw = p_vcc*1e6
  let p_clock_uw = p_clk*1e6
  echo freq_mhz = $&freq_mhz
  echo c_pc_pf = $&c_pc_pf
  echo c_pc_b_pf = $&c_pc_b_pf
  echo c_mismatch_pct = $&mismatch
  echo setup_a_ps = $&setup_a_ps
  echo setup_b_ps = $&setup_b_ps
  echo saff_a_resolve_ps = $&saff_a_ps
  echo p_vddd_uw = $&p_vddd_uw
  echo p_vcc_uw = $&p_vcc_uw
  echo p_clock_uw = $&p_clock_uw
  echo good_a = $&good_a
  echo good_b = $&good_b
  echo nbits = $&nbits
  let run = run + 1
end
.endc
.end
