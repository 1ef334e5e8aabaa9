pcg tank check: pair, range switch and coil with the 5 pF load

.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.param vdd=1.2 vcc=0.4 range_bit=0
.option method=gear reltol=1e-4
.include ../cir/pcg_pair.sp
.include ../cir/pcg_range.sp
.include ../cir/pcg_coil.sp

* SUPPLIES
VDD VDD 0 {vdd}
VRNG VDD_RNG 0 {vdd}

* CONTROLS
VEN EN_SRC 0 PWL(0 0 10n 0 10.05n {vdd})
REN EN_SRC EN 100
VRANGE RANGE_SRC 0 {range_bit*vdd}
RRANGE RANGE_SRC RANGE 100

* TANK
XPAIR PC PC_B EN VDD 0 pcg_pair
XRANGE PC PC_B RANGE VDD_RNG 0 pcg_range
XCOIL PC PC_B pcg_coil

* LOAD AND STAND-IN
XLA1 PC 0 cap_cmim w=40u l=41.6u
XLA2 PC 0 cap_cmim w=40u l=41.6u
XLB1 PC_B 0 cap_cmim w=40u l=41.6u
XLB2 PC_B 0 cap_cmim w=40u l=41.6u
XWA PC 0 cap_cmim w=14.1u l=14.1u ; gyrator and wiring, 0.3 pF
XWB PC_B 0 cap_cmim w=14.1u l=14.1u

.control
set num_threads=1
save pc pc_b vdd#branch vrng#branch xrange.sw_a xrange.sw_b

* HIGH RANGE
alterparam range_bit=0
reset
tran 10p 170n 0 10p
meas tran idd_pair avg vdd#branch from=2n to=9.9n
meas tran idd_range avg vrng#branch from=2n to=9.9n
meas tran span_high trig v(pc,pc_b) val=0 rise=1 td=120n targ v(pc,pc_b) val=0 rise=21 td=120n
meas tran pp_high pp v(pc) from=120n to=168n
meas tran peak_high max v(pc,pc_b) from=120n to=168n
let level_high = 0.9*peak_high
meas tran up_high when v(pc,pc_b)=$&level_high rise=1
meas tran sw_a_min min v(xrange.sw_a) from=120n to=168n
meas tran sw_b_min min v(xrange.sw_b) from=120n to=168n
meas tran ivdd_run avg vdd#branch from=120n to=168n
let freq_high = 20/span_high/1e6
let swing_high = 100*pp_high/1.2
let startup_high = (up_high-10n)*1e9
let idd_disabled = -(idd_pair+idd_range)*1e6
let sw_min = min(sw_a_min, sw_b_min)
let power_high = -ivdd_run*1.2*1e3

* LOW RANGE
alterparam range_bit=1
reset
tran 10p 170n 0 10p
meas tran span_low trig v(pc,pc_b) val=0 rise=1 td=120n targ v(pc,pc_b) val=0 rise=21 td=120n
meas tran pp_low pp v(pc) from=120n to=168n
meas tran peak_low max v(pc,pc_b) from=120n to=168n
let level_low = 0.9*peak_low
meas tran up_low when v(pc,pc_b)=$&level_low rise=1
meas tran ivdd_low avg vdd#branch from=120n to=168n
let freq_low = 20/span_low/1e6
let swing_low = 100*pp_low/1.2
let startup_low = (up_low-10n)*1e9
let power_low = -ivdd_low*1.2*1e3
let ratio = freq_low/freq_high

* RESULTS
echo "freq_mhz_high = $&freq_high"
echo "freq_mhz_low = $&freq_low"
echo "freq_ratio = $&ratio"
echo "swing_pct_high = $&swing_high"
echo "swing_pct_low = $&swing_low"
echo "startup_ns_high = $&startup_high"
echo "startup_ns_low = $&startup_low"
echo "idd_disabled_ua = $&idd_disabled"
echo "sw_min_v = $&sw_min"
echo "power_mw_high = $&power_high"
echo "power_mw_low = $&power_low"
.endc

.end
