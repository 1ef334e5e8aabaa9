# pcg

pcg is a tunable resonant power-clock generator, hard IP on IHP SG13G2. It drives the complementary power clocks PC and PC_B of Subthreshold Boost Logic (SBL) near 600 MHz from 1.08 to 1.32 V and -40 to 125 C. A 2N2P core rings a 30 nH off-chip coil in parallel with a gyrator-C active inductor. A 4-bit current DAC sets the gyrator bias for fine tuning, and the RANGE pin switches a cap_cmim pair across the tank for a second, lower band. Each phase drives a 5 pF SBL load, and a small BIST block sends a PRBS7 pattern through that load on the generated clocks.

```
  IREF, CODE[3:0] -> pcg_dac --IBIAS, IPAIR, IGYR--+
                                                   v
  EN ---------> +------------------- pcg_core ------------------------+
  RANGE ------> | pcg_pair   pcg_gyrator   pcg_detect   pcg_range     |
                +------------ PC -------------------- PC_B -----------+
                               |                        |
                pcg_coil: 30 nH, 11 ohm (off chip)
                               |                        |
                pcg_load, 5 pF a phase:
                  chain A: sbl_conv (PC_B) -> 4 x sbl_buf -> sbl_saff -> DOUT_A
                  chain B: sbl_conv (PC)   -> 4 x sbl_buf -> sbl_saff -> DOUT_B
                  pcg_clkbuf: PC -> CLK, PC_B -> CLK_B
  pcg_bist (rtl/, d_cosim): PRBS7 -> DIN_A, DIN_B; DOUT_A, DOUT_B -> good-bit counters
```

## Operation

The NMOS pair's gates are coupled from the opposite phase through cap_cmim and biased through rhigh from a replica diode on IPAIR (30 uA at 27 C), so the pair's current at the DC point is set by a bias and not by what Vtn + |Vtp| leaves at 1.08 V. The PMOS pair is cross-coupled directly, acts as a diode at DC and sets the phases' DC level. Start-up rests on the pairs' negative conductance at that DC point, which the start-up bench measures at every code in both ranges.

The gyrator is four NMOS in a loop: the M1 pair on the phases with a tail of 128 units of the DAC current, and the M2 pair coupled from the phases with a fixed tail of 40 units of IGYR (10 uA) and a replica bias that keeps its tail in saturation. pcg_detect senses PC - PC_B with two NMOS whose sources sit on the opposite phase, so the common mode cannot trip it. Until the tank swings by more than an NMOS threshold, the M1 tail's gate is held low, so the gyrator draws no current at the DC point and any collapse of the swing switches it off again.

With EN low, a PMOS header opens the PMOS pair, the pair's bias and every bias of the DAC and the gyrator are pulled low, and NMOS clamps hold PC and PC_B at VSS. VSS was chosen over VDD because with both phases high every SBL stage fights its own evaluation NMOS (69 uA from VDD and 124 uA into VCC with the landed core), while with both low the load is unpowered. PC is released two gate delays before PC_B, so every start has the same sign.

IREF is PTAT (20 uA at 27 C), as the bench's source supplies it. We keep it PTAT because the pair's start-up conductance then varies little with temperature. A constant reference would not raise the gyrator's reach at slow_cold, where M1's tail is limited by triode headroom and not by the reference (doc/failures.md, Tuning range).

RANGE=1 switches the 0.8 pF range capacitors in through a 50 um NMOS. In the high range the off terminals are held at mid-rail through rhigh, and while EN is low or RANGE is high they are pulled to VSS.

The 600 MHz setting is RANGE=0 at code 12, the code nearest 600 MHz at tt, and bench/setting.inc holds it. It moved from code 4 to code 12 with the rebuilt core.

## Results

Every figure below is from the schematic (kit transistors with estimated wire loads). None is from the model or an extracted layout yet. The 600 MHz setting is RANGE=0 at code 4, the code nearest 600 MHz at tt, and bench/setting.inc holds it. Each bench is run with `signoff sim signoff/pcg.toml BENCH --corner CORNER`.

| figure | corner | value | bench |
|---|---|---|---|
| bit_errors at the 600 MHz setting | tt | 0 | system (`make system`) |
| frequency at the 600 MHz setting | tt | 600.6 MHz | system |
| swing of PC over VDD at the 600 MHz setting | tt | 86.6% | system |
| total supply power | tt | 3.74 mW | system |
| generator power | tt | 3.64 mW | system |
| SBL load power (VDDD and VCC) | tt | 0.09 mW | system |
| setup margin at the conversion inputs (A, B) | tt | 488 ps, 646 ps | system |
| EN to a settled swing, ahead of the checker at 60 ns | tt | 24 ns | system |
| bit_errors, frequency and total power | fast_cold | 0, 625 MHz, 6.04 mW | system |
| low range at code 0 | tt | 533.6 MHz | tuning |
| high range at code 15 | tt | 625.3 MHz | tuning |
| overlap of the ranges | tt | 13.9 MHz | tuning |
| least swing over both ranges at codes 0 and 15 (PC, PC_B; PC - PC_B) | tt | 82.6%; 81.5% | tuning |
| largest common-mode swing of (PC + PC_B)/2 | tt | 8.7% | tuning |
| start-up from EN to 90% of the final swing | tt | 42 ns | tuning |
| supply current with EN low at power-up | tt | 69 uA | tuning |
| VDD and VCC current 40 to 50 ns after EN falls on the running generator | tt | 396 uA, -0.3 uA | tuning |
| restart from EN rising again to 90% of the earlier swing | tt | 24 ns | tuning |
| lowest off-switch terminal voltage | tt | 0.056 V | tuning |
| PC to PC_B phase, 10 mismatch samples | tt | 179.3 to 180.9 deg | phase |
| EN to a settled swing, ahead of the phase window at 90 ns | tt | 16 to 22 ns | phase |
| frequency shift over supply | tt | 1.6% | drift |
| large-signal x at codes 0, 4 and 15 | tt | 0.044, 0.18, 0.40 | gyrator |
| least gyrator conductance | tt | 580 uS | gyrator |

At fast_cold the tuning bench gives 557 to 695 MHz with 54 MHz of overlap, 81% swing, a 20 ns start-up and a 6 ns restart, and the phase and system records settle 10 ns after EN. The drift bench gives no temperature shift at tt or fast_cold, because its 125 C record swings only 62% and 63% of VDD. At slow_hot and slow_cold (ss, 1.08 V) the generator does not start, so those runs give no figures. These rows, range_high at tt, and the parts not built yet are listed in signoff/pending, which CI prints.

The swings and currents above are defined as follows:

| figure | definition |
|---|---|
| swing_pct | peak-to-peak of PC and of PC_B over VDD, the smaller of the two |
| diff_swing_pct, settle_ns | half the peak-to-peak of PC - PC_B over VDD, which equals the swing of each phase when they are complementary |
| cm_swing_pct | peak-to-peak of (PC + PC_B)/2 over VDD |
| idd_disabled_ua, icc_disabled_ua | mean current drawn from VDD and from VCC, so a supply that sinks current reads negative |

A RANGE change on the running generator at tt (`make range-step`, outside CI) moves the frequency within 1 MHz of its final value in 100 ns (to the low range) and 50 ns (back to the high range). The off-switch terminals settle within 10 mV in 1.75 us and 1.5 us, because they charge through the 200 kohm divider. When the switch opens its terminals start near VSS, so they dip to -0.50 V in the first microsecond.

## Simulation time

Every ngspice run uses one thread. The times below are the CPU seconds of each bench at tt, run alone with `signoff sim signoff/pcg.toml BENCH --corner tt -j 1`:

| bench | simulated | CPU time |
|---|---|---|
| tuning | 4 records of 310 ns and one of 250 ns | 367 s |
| drift | 6 records of 125 ns | 173 s |
| phase | 10 samples of 125 ns | 402 s |
| system | 160 ns with the BIST in Icarus | 88 s |
| gyrator | AC sweeps and short drives | 7 s |

A corner costs about 1,040 CPU seconds run this way, and `make test` about 180 s. On 8 shared cores the last whole `signoff run` spent about twice the CPU time of a lone run (2,060 s a corner against about 980 s for the same benches alone), so the four corners come to about 150 CPU minutes in CI. The generator does not start at slow_hot and slow_cold, and those runs are shorter.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make system     # the system bench at tt: frequency, swing, power and bit errors
make test       # the BIST self-check in Icarus and the bench cases in tests/cases
```

`make signoff` runs `signoff run signoff/pcg.toml`, every bench at every corner. Two targets stay outside CI. `make range-step` runs bench/range_step.sp at tt through tools/ngrun (about 1,100 CPU seconds), and `make crossings` runs every bench once at the crossing corners, which the Crossings note lists.

Decks run by hand through tools/ngrun reach the kit through `$PDK_ROOT`. signoff drops the kit lines of a deck and writes its own for each corner.

The core is drawn by a script. `make layout` writes build/layout/pcg_core.gds and `make picture` renews doc/pcg_core_layout.png from it. `signoff run signoff/pcg_core.toml` checks the drawn core (DRC, LVS, extraction and the swing of the core bench), and doc/layout.md describes the layout, its figures and how to redraw it after a change of the circuit.

## Layout of the repository

| folder | contents |
|---|---|
| cir/ | one subcircuit a file |
| layout/ | the layout script of pcg_core and the script that draws its picture |
| bench/ | the ngspice decks that signoff runs with their shared fixture (fixture.inc, data.inc, latches.inc, setting.inc), range_step.sp, and load_check.sp, a deck run by hand that measures the load of pcg_load on sinusoidal phases |
| crossings/ | the crossing corners, outside CI |
| rtl/ | pcg_bist in SystemVerilog |
| tests/ | the BIST self-check, the bench cases (one folder a bench) and the planted layout fault (tests/faults) |
| signoff/ | the configurations, the locked limits and the pending list |
| doc/ | the design review table (design_review.rst), design failures, the crossings, the layout notes (layout.md) and the layout's picture, made by `make picture` |
