# pcg power-clock generator

pcg generates the complementary power clocks PC and PC_B of Subthreshold Boost Logic (SBL) near 600 MHz. It is hard IP on IHP SG13G2 for supplies of 1.08 to 1.32 V and junction temperatures of -40 to 125 C. A 2N2P core rings an off-chip 30 nH coil, and a gyrator-C active inductor in parallel with the coil tunes the frequency upward. A 4-bit current DAC sets the gyrator's bias, and the RANGE pin switches a cap_cmim pair across the tank for a second, lower band. Each phase is built to drive a 5 pF SBL load. The energy of the load is recovered by the tank, so the supply only replaces the tank's losses.

```
  IREF, CODE[3:0] -> pcg_dac --IBIAS, IPAIR, IGYR--+
                                                   v
  EN ---------> +------------------- pcg_core ------------------------+
  RANGE ------> | pcg_pair   pcg_gyrator   pcg_detect   pcg_range     |
                +------------ PC -------------------- PC_B -----------+
                               |                        |
                pcg_coil: 30 nH, 11 ohm (off chip)
                               |                        |
                SBL load, 5 pF a phase, with its clock buffers (CLK, CLK_B)
```

The figures below come from one whole `signoff run signoff/pcg.toml`, the run that the README's results table gives, with pcg_core extracted from its drawn layout (capacitance only) and the coil, the DAC, the SBL load and the undrawn wiring as schematic. Each names its bench in signoff/pcg.toml. Unless a row says otherwise, the corners are tt (1.2 V, 27 C), slow_hot (ss, 1.08 V, 125 C, wcs passives), slow_cold (ss, 1.08 V, -40 C, wcs passives) and fast_cold (ff, 1.32 V, -40 C, bcs passives).

## Pins

| pin | direction | level | function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | generator |
| VDDD | supply | equal to VDD | clock buffers and the load's CMOS parts |
| VCC | supply | VDD/3 | SBL logic stages of the load |
| VSS | ground | 0 V | one substrate ground |
| EN | in | CMOS | 1 runs the generator, 0 holds PC and PC_B at VSS |
| RANGE | in | CMOS | 1 selects the low range |
| CODE3 to CODE0 | in | CMOS | gyrator bias, binary, CODE3 the most significant bit |
| IREF | in | 20 uA at 27 C, PTAT | reference current sunk into an NMOS diode |
| PC, PC_B | inout | 0 to VDD | power clocks and coil terminals |
| DIN_A | in | CMOS | data into chain A, launched as CLK falls and taken as PC_B rises |
| DIN_B | in | CMOS | data into chain B, launched as CLK rises and taken as PC rises |
| DOUT_A, DOUT_B | out | CMOS | the chains' flip-flop outputs |
| CLK, CLK_B | out | CMOS | PC and PC_B squared, for the logic |

Each conversion buffer takes its bit early in its phase's rise, so DIN must be settled some time after its launch edge and may change again from shortly before the next one. The window below is read at the pins against CLK at the 600 MHz setting, from the system bench with pcg_bist's delay stepped by 50 ps. The earliest change is counted from the launch edge and is negative where it lies before it. Each figure is rounded toward the safe side, and the latest settling shrinks as the period does.

| pin | launch edge | corner | latest settling after the launch edge | earliest change |
|---|---|---|---|---|
| DIN_A | CLK falling | slow_hot, slow_cold | 1.42 ns, 1.32 ns | -0.30 ns, -0.45 ns |
| DIN_A | CLK falling | fast_cold | 1.43 ns | -0.10 ns |
| DIN_B | CLK rising | slow_hot, slow_cold | 1.23 ns, 1.23 ns | -0.49 ns, -0.49 ns |
| DIN_B | CLK rising | fast_cold | 1.33 ns | -0.20 ns |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| VDD, VDDD | 1.08 | 1.2 | 1.32 | V |
| VCC | | VDD/3 | | V |
| temperature | -40 | 27 | 125 | C |
| IREF, proportional to absolute temperature | 15.5 | 20 | 26.5 | uA |
| coil | | 30 nH, 11 ohm at 27 C (Q of 10 at 600 MHz), +0.39%/K | | |
| load on each phase | | 5 | | pF |

IREF is PTAT because the pairs' start-up conductance then varies little with temperature.

## Electrical characteristics

The 600 MHz setting is RANGE=0 at code 12.

| parameter | condition | min | typ (tt) | max | unit | bench |
|---|---|---|---|---|---|---|
| frequency | 600 MHz setting | 532.2 (slow_cold) | 587.4 | 628.7 (fast_cold) | MHz | system |
| high range | RANGE=0, codes 0 to 15 | 530.7 | 561.2 to 588.1 | 631.5 | MHz | tuning |
| low range | RANGE=1, codes 0 to 15 | 499.5 | 528.4 to 554.3 | 596.3 | MHz | tuning |
| swing of each phase over VDD | codes 0 and 15, both ranges | 78.2 (slow_hot) | 91.0 | 98.5 | % | tuning |
| phase of PC_B against PC | 600 MHz setting, 10 mismatch samples | 179.2 | 179.8 to 180.3 | 181.1 | deg | phase |
| start-up, EN to 90% of the final swing | codes 0 and 15, both ranges | 14 | 28 | 50 | ns | tuning |
| restart after EN low for 50 ns | 600 MHz setting | 14 | 24 | 46 | ns | tuning |
| frequency shift, -40 to 125 C | 600 MHz setting, from 27 C | 1.64 | 1.64 | 1.97 | % | drift |
| frequency shift, 1.08 to 1.32 V | 600 MHz setting, from 1.2 V | 1.84 | 2.12 | 2.12 | % | drift |
| total supply power | 600 MHz setting, load on a fixed pattern | 1.66 (slow_cold) | 4.58 | 8.12 (fast_cold) | mW | system |
| generator power | same | 1.60 | 4.49 | 8.00 | mW | system |
| VDD current, disabled | 40 to 50 ns after EN falls | 0.05 | 0.08 | 0.32 | uA | tuning |
| start-up margin | pairs' conductance over the rest of the tank's loss, 32 settings | 2.10 (slow_hot) | 3.33 | 4.93 | | startup |
| bit errors of the SBL load | 64 bits, 600 MHz setting | 0 | 0 | 0 | | system |

Power is specified at tt only. At fast_cold the 600 MHz setting runs at 628.7 MHz and 1.32 V, so it draws 8.12 mW. The bit errors and the total power come from `signoff sim signoff/pcg.toml system` at the four corners with pcg_bist's routed delay from CLK to DIN, 0.876 ns at tt and the slow corners and 0.317 ns at fast_cold.

![Settled phases](pcg_phases.png)

## Tuning

The gyrator's reach compresses with code. At tt the high range moves from 561.7 MHz at code 0 to 587.3 MHz at code 15, and more than half of that span lies in codes 0 to 3, while the total power rises from 3.28 to 4.51 mW. The low range follows 33 to 35 MHz lower. These points come from `make plots` (bench/power_code.sp at tt, extracted core, each setting read over 20 cycles from 90 ns after EN), whose records are shorter than the tuning bench's, so code 15 reads 1.6 MHz lower there.

![Frequency and power against code](pcg_power_code.png)

## Enable and range changes

With EN low a PMOS header opens the PMOS pair, every bias of the DAC and the core is pulled low, and NMOS clamps hold both phases at VSS, so the load is unpowered and the coil carries no current. When EN rises PC is released two gate delays before PC_B, so every start has the same sign. The swing reaches 90% of its final value within 50 ns at every corner, and the phases settle within 5% of their final swing within 66 ns.

![Start-up from EN](pcg_startup.png)

At tt a RANGE change on the running generator settles its frequency within 30 ns in both directions. At slow_cold a change from RANGE=1 to RANGE=0 takes longer. After RANGE falls, or after EN rises in the high range, the off switch's terminals are precharged to mid-rail and never go below -0.09 V (`make range-step` and the same bench at the four corners, schematic core).

## Model

model/pcg_gen.va is a continuous-time Verilog-A model of the tank for system simulation (doc/model.md). Its parameters come from block runs at the corner in question, and the gyrator's inductance from the fundamental current on the recorded phases, so it holds the gyrator's compression. Against the transistors over all 16 codes of both ranges its largest frequency error is 0.26% at tt, 0.30% at slow_hot, 0.17% at slow_cold and 0.44% at fast_cold (model bench). The tuning curve below is the model's at tt at three temperatures, with the transistor points of the same bench.

![Tuning curve at tt](tuning_curve.png)

## BIST

pcg_bist sends PRBS7 through both SBL chains of the load, chain A's DIN launched on CLK falling and chain B's on CLK rising, and counts 32 correct compares in each. A dead clock leaves both counts at 0, and a stuck chain gives about half. Its reset is asserted at once and released to each chain through a synchroniser on that chain's own clock edge, so it can be released at any time with CLK running. Through the stock OpenROAD flow at a 1.40 ns clock it has 272 cells on 5,585 um², with a worst setup slack of 0.057 ns and a worst hold slack of 0.090 ns over the slow and fast corners, DIN timed against the window above (doc/logic.md).

## Not claimed

- Amplitude and phase noise, because ngspice's transient is noiseless and no periodic noise analysis was run.
- The tuning range of the specification. The high range reaches 640 MHz at no corner and the ranges overlap only at fast_cold, so 560 to 640 MHz is not covered at tt, slow_hot and slow_cold.
- The stretch target of 3.0 mW for the generator, which measures 4.49 mW at tt.

## Open rows

signoff/pending lists every row still missed, with its best figure. In short:

| row | best figure | cause |
|---|---|---|
| highest frequency of the high range, at least 640 MHz | 631.5 MHz at fast_cold, 532.7 MHz at slow_cold | the gyrator's M1 tail is pinned near the phase trough; an M1 on VSS reaches 650 MHz at the slow corners with a gate drive near 1 V, but no drive built so far keeps the 600 MHz setting under 4.5 mW on the lumped fixture |
| overlap of the ranges, at least 10 MHz | 18.1 MHz at fast_cold, -29.2 MHz at slow_cold | follows the high range |
| gyrator's common-mode conductance, at least 0 | -818 uS at slow_cold | a common-mode rise lowers M1's current |
| gyrator probe against the tank, within 10% | 14.2% at slow_hot | the probe is the schematic gyrator, the tank's core is extracted |
