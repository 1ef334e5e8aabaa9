pcg phase: PC to PC_B phase at the fixed 600 MHz setting

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b vdd
tran 10p 125n 0 10p
meas tran supply avg v(vdd) from=100n to=120n
let half = supply/2
meas tran span trig v(pc) val=$&half rise=1 td=100n targ v(pc) val=$&half rise=11 td=100n
meas tran rise_pc when v(pc)=$&half rise=1 td=100n
meas tran rise_pc_b when v(pc_b)=$&half rise=1 td=$&rise_pc
let delay = rise_pc_b - rise_pc
let phase_deg = 360*delay/(span/10)
print phase_deg
.endc

.end
