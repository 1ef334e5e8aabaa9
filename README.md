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

RANGE=1 switches the 0.8 pF range capacitors in through a 50 um NMOS. In the high range the off terminals are held at mid-rail through rhigh, and while EN is low or RANGE is high they are pulled to VSS. When either hold ends (RANGE falls, or EN rises in the high range), 10 kohm legs precharge the terminals to mid-rail for about 35 ns, and the switch stays on for the first 10 ns and opens over the next 10 ns, so it lets go of terminals that already sit at mid-rail.

The 600 MHz setting is RANGE=0 at code 12, and bench/setting.inc holds it. Code 12 was the code nearest 600 MHz at tt on the schematic core (599.9 MHz in a hand run of pcg_top). On the extracted core code 12 gives 587.4 MHz (system bench) and code 15 588.1 MHz (tuning bench), so code 15 is now the nearer one, and signoff/pending lists this until the tuning range is mended.

## Results

Every figure below comes from one whole `.ci/run` on a clean clone of ce7cc91 with an empty HOME, which ran `signoff run signoff/pcg.toml -j 8` with pcg_core extracted from its drawn layout (capacitance only, parallel fingers merged) and the rest of pcg_top as schematic. The bit-error and power rows come instead from `signoff sim signoff/pcg.toml system --corner tt,slow_hot,slow_cold,fast_cold` with pcg_bist's routed delay from CLK to DIN, and the DIN margins from the same bench with that delay stepped by 50 ps (doc/logic.md, DIN budget). Rows still missed are listed in signoff/pending, which CI prints.

| figure | tt | slow_hot | slow_cold | fast_cold | bench |
|---|---|---|---|---|---|
| bit_errors at the 600 MHz setting | 0 | 0 | 0 | 0 | system |
| frequency at the 600 MHz setting (MHz) | 587.4 | 546.9 | 532.2 | 628.7 | system |
| total supply power (mW) | 4.58 | 2.94 | 1.66 | 8.12 | system |
| generator power (mW) | 4.49 | 2.87 | 1.60 | 8.00 | system |
| DIN_A, DIN_B margin to the conversion buffer's window with pcg_bist's routed delay (ps) | 424, 324 | 369, 172 | 274, 175 | 1033, 933 | system, delay stepped |
| EN to a settled swing, checker released at 75 ns (ns) | 56 | 58 | 48 | 48 | system |
| high range, codes 0 and 15 (MHz) | 561.2, 588.1 | 539.5, 547.2 | 530.7, 532.7 | 578.1, 631.5 | tuning |
| low range, codes 0 and 15 (MHz) | 528.4, 554.3 | 507.4, 515.2 | 499.5, 501.5 | 545.9, 596.3 | tuning |
| overlap of the ranges (MHz) | -6.9 | -24.4 | -29.2 | 18.1 | tuning |
| least swing of PC and PC_B over VDD (%) | 91.0 | 78.2 | 98.5 | 90.6 | tuning |
| largest common-mode swing (%) | 6.4 | 4.2 | 3.5 | 7.1 | tuning |
| start-up from EN to 90% of the final swing (ns) | 28 | 50 | 46 | 14 | tuning |
| restart after EN low for 50 ns (ns) | 24 | 46 | 40 | 14 | tuning |
| decay of a common-mode step, of an amplitude kick on the running generator, worst record (ns) | 6.6, 4.7 | 8.9, 8.7 | 6.0, 6.0 | 6.4, 4.3 | tuning |
| VDD current 40 to 50 ns after EN falls (uA) | 0.08 | 0.32 | 0.11 | 0.05 | tuning |
| VDD current with EN low at power-up (uA) | 0.010 | 0.082 | 0.0003 | 0.017 | tuning |
| PC to PC_B phase, 10 mismatch samples (deg) | 179.8 to 180.3 | 180.6 to 181.1 | 180.0 to 180.5 | 179.2 to 179.9 | phase |
| EN to a settled swing ahead of the phase window at 75 ns, 10 samples (ns) | 52 to 56 | 46 to 60 | 46 to 50 | 46 to 48 | phase |
| frequency shift over temperature, supply (%) | 1.6, 2.1 | 1.7, 2.0 | 1.7, 1.9 | 2.0, 1.8 | drift |
| start-up margin, pairs' conductance over the rest of the tank's loss | 3.33 | 2.10 | 3.49 | 4.93 | startup |
| net conductance at the DC point, worst setting (mS) | -3.16 | -2.11 | -2.71 | -3.84 | startup |
| large-signal x at codes 0 and 15 (probe gyrator) | 0.059, 0.190 | 0.070, 0.114 | 0.027, 0.041 | 0.040, 0.277 | gyrator |
| least differential, common-mode conductance of the gyrator (uS) | 216, -4181 | 115, -1968 | 29, -818 | 261, -6110 | gyrator |
| IBIAS at codes 0 and 15 (uA) | 11.0, 79.3 | 13.2, 76.2 | 7.6, 55.7 | 9.7, 72.6 | dac |
| least step of IBIAS between adjacent codes (LSB) | 0.86 | 0.40 | 0.87 | 0.90 | dac |
| largest frequency error of the Verilog-A model over both ranges and 16 codes (%) | 0.270 | 0.312 | 0.121 | 0.428 | model |

The logic runs once, with no process corner (doc/logic.md). The testbench around pcg_bist gives 0 failures and the reset test 0 unknown outputs (`signoff sim signoff/pcg.toml logic --corner tt`). Through the stock OpenROAD flow at a 1.40 ns clock, pcg_bist has 272 cells on 5,585 um², a worst setup slack of 0.057 ns (slow) and 0.242 ns (fast), a worst hold slack of 0.243 ns (slow) and 0.090 ns (fast), and no routing violation (`bash flow/run.sh`).

The drawn core passes DRC and LVS and swings 93.1%, 83.0%, 100.7% and 92.0% of VDD at the four corners in its own configuration (`signoff run signoff/pcg_core.toml`, which ends SIGNOFF PASS), and doc/layout.md gives its figures.

What is not met: the high range reaches 640 MHz at no corner, because the gyrator's M1 tail is pinned near the phase trough, and so the ranges overlap only at fast_cold (doc/failures.md, Tuning range). On the lumped fixture an M1 of 100 um a side on VSS reaches 647 MHz at slow_cold and 670 MHz at slow_hot when an ideal quadrature source drives its gates to about 1.0 V (`make bound`), so the drive sets the limit. Four attempts at a current-defined ramp drive from PMOS mirror loads and M2 followed (`make class-b` and fixture/class_b2.sp). The fourth couples M1's gates from X with a restored floor and reaches 677.9 MHz at slow_cold and 652.9 MHz at slow_hot at 83 and 76.5% swing without a latch, but with the pull-up that slow_hot needs its 600 MHz setting at tt costs 5.76 mW on the fixture. The fifth puts the pull-up behind a header set by a level loop and gives the DAC a base current (`make class-b3`), but its frequency at the 600 MHz code moves 3.0 to 3.4% over the supply. The eighth (fixture/class_b6.sp) also takes back from the DAC a current that grows with VDD and passes the code current through a low-pass. On the fixture it reaches 653.5 and 662.0 MHz at the slow corners at code 15, runs its 600 MHz setting at tt at 4.42 mW and moves that code by at most 1.9% over the supply, with every code rising in both ranges at every corner. Its review found that a PTAT IREF moves that code by 8.9%, that the compensation drives IBIAS to zero at fast_cold and that a quick re-enable nearly collapses the swing. The tenth (`make class-b8`) takes the compensation from IREF, resets its slow nodes on EN and holds X at its mean until the gyrator engages. It reaches 654.3 and 667.4 MHz at the slow corners, runs its 600 MHz setting at 4.38 mW and moves it by at most 1.7% over the supply and 1.1% over temperature, but its review found that resistor spread and mismatch take slow_hot below 650 MHz, and its first build settles too slowly after EN at the slow corners, so the landed core keeps its tailed gyrator (doc/failures.md, Compensation through the reference). The enabled gyrator alone has a negative common-mode conductance, and its probe, a schematic gyrator, reads x 15 to 18% higher than the extracted tank implies.

The swings and currents above are defined as follows:

| figure | definition |
|---|---|
| swing_pct | peak-to-peak of PC and of PC_B over VDD, the smaller of the two |
| diff_swing_pct, settle_ns | half the peak-to-peak of PC - PC_B over VDD, which equals the swing of each phase when they are complementary |
| cm_swing_pct | peak-to-peak of (PC + PC_B)/2 over VDD |
| idd_disabled_ua, icc_disabled_ua | mean current drawn from VDD and from VCC, so a supply that sinks current reads negative |
| kick_common_ns | time from a 400 uA step into each phase of the running generator to the end of the last one-period mean of (PC + PC_B)/2 more than 10% of the step's shift from its settled value |
| kick_amplitude_ns | time from a 400 ohm load across the tank for about 2 ns to the end of the last one-period peak-to-peak of PC - PC_B more than 5% from its value before the load |
| least_step_lsb | least rise of IBIAS from one code to the next into the gyrator's bias diode, over the mean step |

At tt a RANGE change on the running generator (`make range-step`, outside CI, schematic core) settles its frequency within 30 ns in both directions. At slow_cold a change from RANGE=1 to RANGE=0 takes longer. The off switch terminals stay above -0.09 V after EN rises, after RANGE falls and after a 20 ns pulse of RANGE, and they are within 10% of VDD of mid-rail within 10 ns, at every corner (`signoff sim steps/pcg_steps.toml range_step` at the four corners, doc/failures.md). The crossings (`make crossings`, extracted core) keep every row but the tuning range and the gyrator rows, and doc/crossings.md gives their figures.

## Simulation time

Every ngspice run uses one thread: ngspice here is built with OpenMP and runs two threads unless told otherwise, so each configuration sets `num_threads=1` (doc/failures.md, CI time). The whole `.ci/run` on a clean clone of ce7cc91 with an empty HOME took 36.0 minutes of wall time and 178.4 CPU minutes of user time (0.9 minutes of system time) on 8 cores (`/usr/bin/time` around `bash .ci/run`), inside the 200 CPU minutes that a 2-core machine allows. The run of 6fff7e0 had taken 269.0 CPU minutes. Most of the difference is the DAC-leg fault, which reran the model bench at every corner and now reruns the DAC bench, and the rest is the shorter tuning and phase records. The table gives the wall seconds of each run of `signoff run signoff/pcg.toml -j 8` in the run of ce7cc91, from the time its deck was written to the time its log was last written, added over the runs of each bench. Eight runs shared the cores, so each sum is an upper bound on its CPU time, except the model bench's: it runs up to three one-thread ngspice processes at once in its folder, and the CPU time that it prints is given below.

| bench | simulated a corner | runs | sum of run times |
|---|---|---|---|
| tuning | 4 records of 260 ns and one of 250 ns | 4 | 1,736 s |
| phase | 10 samples of 110 ns | 40 | 1,395 s |
| drift | 6 records of 125 ns | 4 | 1,133 s |
| system | 175 ns with the BIST in Icarus | 4 | 585 s |
| gyrator | AC sweeps and two records of 140 ns | 4 | 1,138 s |
| startup | operating point and AC at 32 settings | 4 | 359 s |
| dac | operating points at 16 codes | 4 | 6 s |
| model | two transistor records and one block record of 540 ns, AC runs and two model records | 4 | see below |
| logic | three Icarus runs, no corner | 1 | under 1 s |
| flow | one OpenROAD-flow-scripts run of pcg_bist, no corner | 1 | 114 s |

The planted faults (DAC bench, start-up bench and logic bench) took 161 s of wall time together, against 1,072 s when the DAC-leg fault reran the model bench, and the core's own configuration took 381 s for its core bench. The model bench printed 772, 673, 657 and 799 CPU seconds for its ngspice runs at tt, slow_hot, slow_cold and fast_cold, which it runs side by side, one thread each. The benches simulate the extracted core with its parallel fingers merged, which cut a lone phase run from 154 to 40 CPU seconds (doc/layout.md).

The whole `.ci/run` on a clean clone of 5b02777, whose benches, configurations and sources in CI are those of ce7cc91, took 41.3 minutes of wall time and 203.8 CPU minutes of user time (1.0 minute of system time), over the 200-minute budget. The same sums of run times were tuning 1,985 s, phase 1,614 s, drift 1,316 s, gyrator 1,271 s, system 663 s, startup 459 s and dac 6 s, 12 to 28% above the run of ce7cc91 for identical decks, and the faults took 195 s. The budget was therefore met or missed by the host's speed alone.

The model bench's code windows were then cut from 26 to 20 ns, so its records run 444 ns (doc/failures.md, CI time, a third time). The whole `.ci/run` on a clean clone of dc093b2 with an empty HOME then took 35.4 minutes of wall time and 174.4 CPU minutes of user time (0.9 minutes of system time). Its sums of run times were tuning 1,826 s, phase 1,488 s, drift 1,065 s, gyrator 1,186 s, system 546 s, startup 372 s and dac 6 s, the faults took 178 s and the core's own configuration 398 s, and the model bench printed 656, 572, 577 and 689 CPU seconds at tt, slow_hot, slow_cold and fast_cold. The other benches ran 7 to 19% faster than in the run of 5b02777, so of the 29.4 minutes gained about 7.5 come from the model bench and the rest from the host.

The whole `.ci/run` on a clean clone of b54e565, whose benches differ from those of dc093b2 only in the system bench's logic delay and DIN figures, took 41.3 minutes of wall time and 200.1 CPU minutes of user time (1.0 minute of system time), at the budget. Its sums of run times were tuning 2,225 s, phase 1,838 s, drift 1,234 s, gyrator 1,267 s, system 619 s, startup 440 s and dac 6 s, the faults took 192 s and the core's own configuration 435 s, and the model bench printed 732, 632, 624 and 774 CPU seconds at tt, slow_hot, slow_cold and fast_cold. Every bench took 7 to 24% longer than in the run of dc093b2, the system bench 13%, so the difference is again the host's.

## Running

The project needs ngspice 45 with d_cosim and Icarus Verilog's ivlng library, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME` with OpenROAD, Yosys (read_slang built in) and KLayout, OpenVAF, python3 with numpy and scipy, and `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

On a fresh machine:

```
make system     # the system bench at tt: frequency, swing, power and bit errors
make test       # the BIST self-check in Icarus, the figure readers' tests and the bench cases in tests/cases
make logic      # the logic testbench and reset test (about 1 s)
make flow       # pcg_bist through OpenROAD-flow-scripts at 1.40 ns (about 80 CPU seconds)
make model      # compiles model/pcg_gen.va with OpenVAF into build/model (part of make all)
```

`make signoff` runs `signoff run signoff/pcg.toml`, every bench at every corner. doc/datasheet.md is the note that a user of the IP reads first. Its pictures come from `make plots`, which runs bench/waveforms.sp and bench/power_code.sp at tt on the extracted core through plots/pcg_plots.toml (24 CPU minutes when its runs still took two threads each) and draws them with plots/draw.py, which needs matplotlib (`python3 -m pip install matplotlib`). Nine more targets stay outside CI. The model bench needs numpy and scipy for python3, which .ci/run installs with pip when they are missing. `make tuning-curve` runs the model bench at tt at -40, 27 and 125 C and redraws doc/tuning_curve.png (about 35 CPU minutes). `make range-step` runs bench/range_step.sp at tt and slow_hot through steps/pcg_steps.toml (about 4.5 CPU minutes a corner), `make fixture` runs the lumped fixture bench/lumped.sp at the four corners (about 1 CPU minute a corner), `make bound`, `make class-b`, `make class-b3`, `make class-b6` and `make class-b8` run the ideal-drive bound and the first, fifth, eighth and tenth class-B candidates on the same fixture (about 20 CPU seconds a run), and `make crossings` runs every bench once at the crossing corners, which the Crossings note lists.

Decks run by hand through tools/ngrun reach the kit through `$PDK_ROOT`. signoff drops the kit lines of a deck and writes its own for each corner.

The core is drawn by a script. `make layout` writes build/layout/pcg_core.gds and `make picture` renews doc/pcg_core_layout.png from it. `make extract` writes the extracted core that signoff/pcg.toml simulates, Magic's netlist with its parallel fingers merged (doc/layout.md). `signoff run signoff/pcg_core.toml` checks the drawn core (DRC, LVS, extraction and the swing of the core bench), and doc/layout.md describes the layout, its figures and how to redraw it after a change of the circuit.

## Layout of the repository

| folder | contents |
|---|---|
| cir/ | one subcircuit a file |
| layout/ | the layout script of pcg_core and the script that draws its picture |
| bench/ | the ngspice decks that signoff runs with their shared fixture (fixture.inc, data.inc, latches.inc, setting.inc), range_step.sp and lumped.sp, which their own configurations run, and load_check.sp, a deck run by hand that measures the load of pcg_load on sinusoidal phases |
| crossings/ | the crossing corners, outside CI |
| plots/ | the configuration and the script that make the datasheet's pictures, outside CI |
| steps/ | the configuration of the range step at the four corners, on the schematic core, outside CI |
| fixture/ | the configuration of the lumped fixture, which runs the core cell by cell on an ideal load at the four corners, outside CI, with the ideal-drive bound (bound.sp) and the class-B candidates with their ramp drives (class_b.sp with gyrator_class_b.sp, class_b2.sp with gyrator_class_b2.sp, class_b3.sp with pair_regulated.sp and dac_ranged.sp, class_b4.sp with gyrator_peak.sp, class_b5.sp with gyrator_clip.sp, class_b6.sp with pair_level.sp and dac_compensated.sp, class_b7.sp with x_supply.sp, and startup_b6.sp, the start-up bench's DC-point margin on the last of them) on the same fixture |
| tools/ | ngrun, which runs a deck by hand at tt; merge_fingers.py, which merges the parallel fingers of the extracted core for simulation (`make extract`); phase_wiring.py, which sums the wiring capacitance of PC and PC_B |
| rtl/ | pcg_bist in SystemVerilog |
| flow/ | the OpenROAD flow script of pcg_bist, its configuration, constraints and the reader of its reports |
| tests/ | the BIST self-check, the tests of the figure readers (tests/figures) and of the model bench's measurements (tests/model), the bench cases (one folder a bench) and the planted faults (tests/faults): a dropped digit in the pair's bias mirror, which signoff/pcg.toml must catch in startup_margin, chain B's good-bit counter left out of the reset, which it must catch in logic_reset, the DAC legs of CODE0 and CODE3 exchanged, which it must catch in dac_monotonic, and open range capacitor plates, which signoff/pcg_core.toml must catch in LVS |
| signoff/ | the configurations, the locked limits and the pending list |
| model/ | the Verilog-A model of the tank (pcg_gen.va), the model bench and its measurements |
| doc/ | the datasheet and its pictures, the design review table (design_review.rst), design failures, the crossings, the notes on the layout, the model and the logic, the layout's picture (`make picture`) and the tuning curve (`make tuning-curve`) |
