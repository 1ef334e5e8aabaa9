* 600 MHZ SETTING
* RANGE=0 at the code nearest 600 MHz at tt, a constant of the design
.param range600=0 code600=12
.csparam range600={range600}
.csparam code600={code600}

* CONTROL BITS
.param range_bit={range600}
.param code0={code600 - 2*floor(code600/2)} code1={floor(code600/2) - 2*floor(code600/4)}
.param code2={floor(code600/4) - 2*floor(code600/8)} code3={floor(code600/8)}
