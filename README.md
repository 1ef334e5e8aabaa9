# pcg

pcg is a tunable resonant power-clock generator, hard IP on IHP SG13G2. It drives the complementary power clocks PC and PC_B of Subthreshold Boost Logic (SBL) near 600 MHz from 1.08 to 1.32 V and -40 to 125 C. A 2N2P core rings a 30 nH off-chip coil in parallel with a gyrator-C active inductor. A 4-bit current DAC sets the gyrator bias for fine tuning, and the RANGE pin switches a cap_cmim pair across the tank for a second, lower band. Each phase drives a 5 pF SBL load, and a small BIST block sends a PRBS7 pattern through that load on the generated clocks.

```
  IREF, CODE[3:0] -> pcg_dac --IBIAS--+
                                      v
  EN ---------> +------------- pcg_core --------------------+
  RANGE ------> | pcg_pair    pcg_gyrator    pcg_range      |
                +---------- PC ---------------- PC_B -------+
                             |                    |
                pcg_coil: 30 nH, 11 ohm (off chip)
                             |                    |
                pcg_load, 5 pF a phase:
                  chain A: sbl_conv (PC_B) -> 4 x sbl_buf -> sbl_saff -> DOUT_A
                  chain B: sbl_conv (PC)   -> 4 x sbl_buf -> sbl_saff -> DOUT_B
                  pcg_clkbuf: PC -> CLK, PC_B -> CLK_B
  pcg_bist (rtl/, d_cosim): PRBS7 -> DIN_A, DIN_B; DOUT_A, DOUT_B -> good-bit counters
```

## Results

Every figure below is from the schematic (transistors with estimated wire loads). None is from the model or an extracted layout yet.

| figure | corner | value | run |
|---|---|---|---|
| bit_errors at the 600 MHz setting (RANGE=0, code 3) | tt | 28 | `make system`, system bench |
| frequency at the 600 MHz setting | tt | 575.6 MHz | system bench |
| swing of PC over VDD | tt | 63.7% | system bench |
| total supply power | tt | 3.16 mW | system bench |
| generator power | tt | 3.08 mW | system bench |
| SBL load power (VDDD and VCC) | tt | 0.08 mW | system bench |
| least gyrator conductance | tt | 404 uS | gyrator bench, run by hand |
| large-signal x at code 15 | tt | 0.10 | gyrator bench, run by hand |

The generator does not pass the pattern yet, so function_typical stands in signoff/pending with its figure.

The rows that are not met yet, and the parts not built yet, are listed in signoff/pending, which CI prints.

## Simulation time

The system bench (pcg_top with the BIST, 160 ns) took 62 CPU seconds at tt, about 0.39 CPU seconds per simulated nanosecond. The gyrator bench took about 35 seconds at tt. The tuning, phase and drift benches were not yet timed one by one, and the whole run was not yet timed, so the projected CI time is an estimate from this rate: about 1,900 ns of tuning and drift transients a corner and 10 phase samples of 125 ns at each of four corners, roughly 60 to 100 CPU minutes in all.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make system     # the system bench at tt: frequency, swing, power and bit errors
make test       # the BIST self-check in Icarus and the bench cases in tests/cases
```

`make signoff` runs `signoff run signoff/pcg.toml`, every bench at every corner.

## Layout of the repository

| folder | contents |
|---|---|
| cir/ | one subcircuit a file |
| bench/ | the ngspice decks that signoff runs |
| rtl/ | pcg_bist in SystemVerilog |
| tests/ | the BIST self-check and the system bench cases |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review coverage and design failures |
