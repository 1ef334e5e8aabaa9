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

Every figure below is from the schematic (kit transistors with estimated wire loads). None is from the model or an extracted layout yet. The 600 MHz setting is RANGE=0 at code 4, the code nearest 600 MHz at tt, and bench/setting.inc holds it.

| figure | corner | value | run |
|---|---|---|---|
| bit_errors at the 600 MHz setting | tt | 0 | system bench (`make system`) |
| frequency at the 600 MHz setting | tt | 600.6 MHz | system bench |
| swing of PC over VDD at the 600 MHz setting | tt | 86.6% | system bench |
| total supply power | tt | 3.73 mW | system bench |
| generator power | tt | 3.64 mW | system bench |
| SBL load power (VDDD and VCC) | tt | 0.08 mW | system bench |
| setup margin at the conversion inputs (A, B) | tt | 488 ps, 647 ps | system bench |
| bit_errors, frequency and total power | fast_cold | 0, 625 MHz, 6.03 mW | system bench, in `signoff run` |
| low range at code 0 | tt | 533.6 MHz | tuning bench |
| high range at code 15 | tt | 625.3 MHz | tuning bench |
| overlap of the ranges | tt | 13.9 MHz | tuning bench |
| least swing over both ranges at codes 0 and 15 | tt | 82.6% | tuning bench |
| start-up from EN to 90% of the final swing | tt | 42 ns | tuning bench |
| supply current with EN low | tt | 69 uA | tuning bench |
| lowest off-switch terminal voltage | tt | 0.056 V | tuning bench |
| PC to PC_B phase, 10 mismatch samples | tt | 179.3 to 180.9 deg | phase bench |
| frequency shift over temperature and supply | tt | 2.5%, 1.6% | drift bench |
| large-signal x at codes 0, 4 and 15 | tt | 0.044, 0.18, 0.40 | gyrator bench |
| least gyrator conductance | tt | 580 uS | gyrator bench |

At fast_cold the tuning bench gives 557 to 695 MHz with 54 MHz of overlap, 81% swing and a 20 ns start-up. At slow_hot and slow_cold (ss, 1.08 V) the generator does not start, so those runs give no figures. These rows, range_high at tt, and the parts not built yet are listed in signoff/pending, which CI prints.

## Simulation time

Every ngspice run uses one thread. The times below are the CPU seconds of each bench at tt in the last whole `signoff run`:

| bench | simulated | CPU time |
|---|---|---|
| tuning | 4 records of 310 ns | 642 s |
| drift | 6 records of 125 ns | 406 s |
| phase | 10 samples of 125 ns | 805 s |
| system | 160 ns with the BIST in Icarus | 194 s |
| gyrator | AC sweeps and short drives | 13 s |

pcg_top alone costs 0.52 to 0.64 CPU seconds per simulated nanosecond, and 1.2 with the BIST through d_cosim. A corner costs about 2,060 CPU seconds, so the four corners come to about 140 CPU minutes. The whole spec check took 1,114 s on 8 cores.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make system     # the system bench at tt: frequency, swing, power and bit errors
make test       # the BIST self-check in Icarus and the bench cases in tests/cases
```

`make signoff` runs `signoff run signoff/pcg.toml`, every bench at every corner.

The core is drawn by a script. `make layout` writes build/layout/pcg_core.gds and `make picture` renews doc/pcg_core_layout.png from it. `signoff run signoff/pcg_core.toml` checks the drawn core (DRC, LVS, extraction and the swing of the core bench), and doc/layout.md describes the layout, its figures and how to redraw it after a change of the circuit.

## Layout of the repository

| folder | contents |
|---|---|
| cir/ | one subcircuit a file |
| layout/ | the layout script of pcg_core and the script that draws its picture |
| bench/ | the ngspice decks that signoff runs, and load_check.sp, a deck run by hand that measures the load of pcg_load on sinusoidal phases |
| rtl/ | pcg_bist in SystemVerilog |
| tests/ | the BIST self-check, the system bench cases and the planted layout fault (tests/faults) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table (design_review.rst), design failures, the layout notes (layout.md) and the layout's picture, made by `make picture` |
