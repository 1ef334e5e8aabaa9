pcg waveforms: start-up from EN and the settled phases at the 600 MHz setting, written for the datasheet's plots

.param vdd=1.2 vcc=0.4
.param ten=10n
.include setting.inc
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b clk en
tran 10p 130n 0 10p
wrdata waveforms.dat v(pc) v(pc_b) v(clk) v(en)
let vdiff = v(pc) - v(pc_b)
meas tran swing_pp pp vdiff from=110n to=130n
meas tran period trig vdiff val=0 rise=1 td=110n targ vdiff val=0 rise=11 td=110n
let freq_mhz = 10e-6/period
print freq_mhz
.endc

.end
