pcg system: PRBS7 through both SBL chains on the generated clocks, with power at the 600 MHz setting

.param vdd=1.2 vcc=0.4
.param ten=10n trst=85n
.csparam enable_at={ten}
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc

* BIST
* The checker's reset is released once the generator has settled, and the window below is read after
* 64 compares even at 560 MHz.
vreset reset 0 pwl(0 0 {trst} 0 {trst+50p} {vdd})
* One threshold, because an input between two thresholds reaches Icarus as x, and 0-x-1 counts as two clock edges.
.model to_logic adc_bridge(in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10p fall_delay=10p)
.model to_analog dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
* pcg_bist's delay from CLK to DIN at its pins, clock tree included, from the routed block timed on its
* SPEF (bash flow/run.sh): the latest with the slow Liberty up to 1.2 V, the earliest with the fast one at 1.32 V.
.param logic_delay={vdd > 1.26 ? 317p : 876p}
.model bist d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/pcg_bist.vvp"] delay={logic_delay}
asample [sense_clk sense_a sense_b reset] [d_clk d_dout_a d_dout_b d_reset] to_logic
* d_cosim maps the first node of each list to the most significant bit of the port.
abist [d_reset d_dout_b d_dout_a d_clk]
+ [d_good_b5 d_good_b4 d_good_b3 d_good_b2 d_good_b1 d_good_b0
+ d_good_a5 d_good_a4 d_good_a3 d_good_a2 d_good_a1 d_good_a0 d_din_b d_din_a] bist
alaunch [d_din_a d_din_b] [data_a data_b] to_analog
xdrive_a din_a data_a vddd 0 sg13g2_buf_1
xdrive_b din_b data_b vddd 0 sg13g2_buf_1
acount [d_good_a0 d_good_a1 d_good_a2 d_good_a3 d_good_a4 d_good_a5
+ d_good_b0 d_good_b1 d_good_b2 d_good_b3 d_good_b4 d_good_b5]
+ [good_a0 good_a1 good_a2 good_a3 good_a4 good_a5 good_b0 good_b1 good_b2 good_b3 good_b4 good_b5] to_analog

.control
save pc pc_b vdd vcc clk din_a din_b i(vdd) i(vddd) i(vcc) i(vref_supply)
+ good_a0 good_a1 good_a2 good_a3 good_a4 good_a5 good_b0 good_b1 good_b2 good_b3 good_b4 good_b5
tran 10p 175n 0 10p

* Intermediate measures go to measures.log in the run folder, so that the log holds only the figures.
meas tran supply avg v(vdd) from=115n to=165n >> measures.log
meas tran vcc_level avg v(vcc) from=115n to=165n >> measures.log
meas tran pc_swing pp v(pc) from=115n to=165n >> measures.log
let bit = supply/2

* GOOD-BIT COUNT AT THE END OF THE WINDOW
meas tran ga0 find v(good_a0) at=173n >> measures.log
meas tran ga1 find v(good_a1) at=173n >> measures.log
meas tran ga2 find v(good_a2) at=173n >> measures.log
meas tran ga3 find v(good_a3) at=173n >> measures.log
meas tran ga4 find v(good_a4) at=173n >> measures.log
meas tran ga5 find v(good_a5) at=173n >> measures.log
meas tran gb0 find v(good_b0) at=173n >> measures.log
meas tran gb1 find v(good_b1) at=173n >> measures.log
meas tran gb2 find v(good_b2) at=173n >> measures.log
meas tran gb3 find v(good_b3) at=173n >> measures.log
meas tran gb4 find v(good_b4) at=173n >> measures.log
meas tran gb5 find v(good_b5) at=173n >> measures.log
let good_a = (ga0 gt bit) + 2*(ga1 gt bit) + 4*(ga2 gt bit) + 8*(ga3 gt bit) + 16*(ga4 gt bit) + 32*(ga5 gt bit)
let good_b = (gb0 gt bit) + 2*(gb1 gt bit) + 4*(gb2 gt bit) + 8*(gb3 gt bit) + 16*(gb4 gt bit) + 32*(gb5 gt bit)
let bit_errors = 64 - good_a - good_b

* SETTLING
* The swing here is half the peak-to-peak of PC - PC_B, which is the swing of each phase when they are
* complementary. It has settled at the end of the last 2 ns window below 70% of VDD or more than 5% off
* the swing over the last 10 ns.
let vdiff = v(pc) - v(pc_b)
meas tran final_pp pp vdiff from=165n to=175n >> measures.log
let final = final_pp/2
let least_allowed = 0.7*supply
let settled_at = enable_at
let windows = floor((165n - enable_at)/2n + 0.5)
let k = 0
while k lt windows
  let from = enable_at + 2n*k
  let to = from + 2n
  meas tran window_pp pp vdiff from=$&from to=$&to >> measures.log
  let swing = window_pp/2
  if swing lt least_allowed or abs(swing - final) gt 0.05*final
    let settled_at = to
  end
  let k = k + 1
end

* POWER OVER WHOLE CYCLES
* Each time is reset before it is measured, because a failed measure keeps its old value. A signal
* that never crosses VDD/2 is not timed, and the bench's may_fail lists the times for a clock that
* stops early.
let t_start = 0
let t_stop = 0
let din_a_edge = 0
let pc_b_rise = 0
let din_b_edge = 0
let pc_rise = 0
let launch_a = 0
let launch_b = 0
meas tran clk_low min v(clk) from=115n to=175n >> measures.log
meas tran clk_high max v(clk) from=115n to=175n >> measures.log
if (clk_low lt bit) and (clk_high gt bit)
  meas tran t_start when v(clk)=$&bit rise=1 td=115n >> measures.log
  meas tran t_stop when v(clk)=$&bit rise=31 td=115n >> measures.log
end
let timed = (t_start gt 115n) and (t_stop gt t_start)
if timed
  meas tran p_vdd integ i(vdd) from=$&t_start to=$&t_stop >> measures.log
  meas tran p_vddd integ i(vddd) from=$&t_start to=$&t_stop >> measures.log
  meas tran p_vcc integ i(vcc) from=$&t_start to=$&t_stop >> measures.log
  meas tran p_ref integ i(vref_supply) from=$&t_start to=$&t_stop >> measures.log
  let window = t_stop - t_start
  let generator_mw = -1e3*supply*(p_vdd + p_ref)/window
  let load_mw = -1e3*(supply*p_vddd + vcc_level*p_vcc)/window
  let power_mw = generator_mw + load_mw
  let freq_mhz = 30e-6/window
end

* SETUP MARGIN AT THE CONVERSION INPUTS
* DIN_A is launched as CLK falls, just after chain A's conversion buffer has taken its bit on PC_B's rise,
* and must settle before PC_B's next rise. DIN_B is launched as CLK rises and must settle before PC's next
* rise. Each margin is read to the phase's mid-rail crossing, and the window closes earlier in the rise.
meas tran din_a_low min v(din_a) from=135n to=175n >> measures.log
meas tran din_a_high max v(din_a) from=135n to=175n >> measures.log
if timed and (din_a_low lt bit) and (din_a_high gt bit)
  meas tran din_a_edge when v(din_a)=$&bit cross=1 td=135n >> measures.log
  meas tran pc_b_rise when v(pc_b)=$&bit rise=1 td=$&din_a_edge >> measures.log
end
meas tran din_b_low min v(din_b) from=135n to=175n >> measures.log
meas tran din_b_high max v(din_b) from=135n to=175n >> measures.log
if timed and (din_b_low lt bit) and (din_b_high gt bit)
  meas tran din_b_edge when v(din_b)=$&bit cross=1 td=135n >> measures.log
  meas tran pc_rise when v(pc)=$&bit rise=1 td=$&din_b_edge >> measures.log
end
let edges = (din_a_edge gt 135n) and (pc_b_rise gt din_a_edge)
let edges = edges and (din_b_edge gt 135n) and (pc_rise gt din_b_edge)

* DIN AFTER ITS LAUNCH EDGE
* Each DIN edge is timed from the last CLK edge of its launch kind a period or less before it.
if edges
  let from_a = din_a_edge - window/30
  let from_b = din_b_edge - window/30
  meas tran launch_a when v(clk)=$&bit fall=1 td=$&from_a >> measures.log
  meas tran launch_b when v(clk)=$&bit rise=1 td=$&from_b >> measures.log
end
let launched = edges and (launch_a gt 0) and (launch_a lt din_a_edge) and (launch_b gt 0) and (launch_b lt din_b_edge)

* FIGURES
let range_setting = range600
let code_setting = code600
let swing_pct = 100*pc_swing/supply
print bit_errors
if timed
  print freq_mhz
end
print swing_pct
if timed
  print power_mw generator_mw load_mw
else
  echo "freq_mhz, power_mw, generator_mw and load_mw are not printed: CLK has fewer than 31 rising edges after 115 ns"
end
if edges
  let setup_a_ps = 1e12*(pc_b_rise - din_a_edge)
  let setup_b_ps = 1e12*(pc_rise - din_b_edge)
  print setup_a_ps setup_b_ps
else
  echo "setup_a_ps and setup_b_ps are not printed: no data edge with a following phase edge after 135 ns"
end
if launched
  let din_a_delay_ps = 1e12*(din_a_edge - launch_a)
  let din_b_delay_ps = 1e12*(din_b_edge - launch_b)
  print din_a_delay_ps din_b_delay_ps
else
  echo "din_a_delay_ps and din_b_delay_ps are not printed: no data edge with its launch edge after 135 ns"
end
print range_setting code_setting
if final ge least_allowed
  let settle_ns = 1e9*(settled_at - enable_at)
  print settle_ns
else
  echo "settle_ns is not printed: the swing never settled above 70% of VDD"
end
print good_a good_b
.endc

.end
