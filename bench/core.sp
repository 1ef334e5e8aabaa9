pcg core: swing of the phases at the 600 MHz setting, with the extracted core

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include ../cir/pcg_dac.sp
.include ../cir/pcg_gen.sp
.include ../cir/pcg_coil.sp
.include ../cir/sbl_conv.sp
.include ../cir/sbl_buf.sp
.include ../cir/sbl_saff.sp
.include ../cir/pcg_clkbuf.sp
.include ../cir/pcg_load.sp
.include ../cir/pcg_top_wires.sp
.include ../cir/pcg_top.sp
.include "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

.include fixture.inc
* The load's data inputs reach only gates, so without drivers they float to the inverters' trip point.
.include data.inc

.control
save pc pc_b vdd
tran 10p 200n 0 10p
meas tran supply avg v(vdd) from=140n to=200n
meas tran pp_pc pp v(pc) from=170n to=200n
meas tran pp_pc_b pp v(pc_b) from=170n to=200n
meas tran pp_early pp v(pc) from=140n to=170n

* SETTLED SWING
* The lesser phase is printed only once the swing of PC moves by less than 1% over the last 60 ns.
* The drawn core starts within 66 ns at every corner and settles within 90 ns (tuning and phase benches), so 200 ns leaves
* 50 ns of margin ahead of the first window.
if abs(pp_pc/pp_early - 1) lt 0.01
  let swing_pct = 100*pp_pc/supply
  if pp_pc_b lt pp_pc
    let swing_pct = 100*pp_pc_b/supply
  end
  print swing_pct
else
  echo "the swing of PC still changes by more than 1% over the last 60 ns"
end
.endc

.end
