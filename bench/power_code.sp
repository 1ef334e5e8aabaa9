pcg power against code: frequency and supply power at each code of both ranges, written for the datasheet's plots

.param vdd=1.2 vcc=0.4
.param ten=10n
.param range_bit=0 code0=0 code1=0 code2=0 code3=0
.option method=gear reltol=1e-4
.include cells.inc
.include fixture.inc
.include data.inc

.control
save pc pc_b vdd vcc i(vdd) i(vddd) i(vcc) i(vref_supply)
echo "range code freq_mhz generator_mw load_mw" > power_code.dat

* SETTINGS
* Each setting starts from EN and is read over 20 whole cycles from 90 ns.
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
  tran 20p 130n 0 20p
  let vdiff = v(pc) - v(pc_b)
  let t_start = 0
  let t_stop = 0
  meas tran t_start when vdiff=0 rise=1 td=90n >> measures.log
  meas tran t_stop when vdiff=0 rise=21 td=90n >> measures.log
  if t_stop gt t_start
    meas tran supply avg v(vdd) from=$&t_start to=$&t_stop >> measures.log
    meas tran logic avg v(vcc) from=$&t_start to=$&t_stop >> measures.log
    meas tran q_vdd integ i(vdd) from=$&t_start to=$&t_stop >> measures.log
    meas tran q_vddd integ i(vddd) from=$&t_start to=$&t_stop >> measures.log
    meas tran q_vcc integ i(vcc) from=$&t_start to=$&t_stop >> measures.log
    meas tran q_ref integ i(vref_supply) from=$&t_start to=$&t_stop >> measures.log
    let window = t_stop - t_start
    let freq_mhz = 20e-6/window
    let generator_mw = -1e3*supply*(q_vdd + q_ref)/window
    let load_mw = -1e3*(supply*q_vddd + logic*q_vcc)/window
    echo "$&range_now $&code $&freq_mhz $&generator_mw $&load_mw" >> power_code.dat
  else
    echo "range $&range_now code $&code: no 21 rising crossings after 90 ns"
    echo "$&range_now $&code nan nan nan" >> power_code.dat
  end
  destroy
  let k = k + 1
end
.endc

.end
