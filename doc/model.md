# Verilog-A model of the generator

model/pcg_gen.va describes pcg_gen together with its coil and the load's capacitance, so one instance is the whole resonant tank between PC and PC_B. Its ports are those of pcg_gen less IREF: PC, PC_B, EN, RANGE, CODE0 to CODE3, VDD and VSS. It is continuous-time throughout and has no event or delay function. `make model` compiles it with OpenVAF into build/model/pcg_gen.osdi, and `make all` reaches that target.

## Equations

The tank is a parallel network across PC and PC_B, with each phase also loaded to VSS:

- Coil: v = l_coil di/dt + R(T) i, with R(T) = r_coil (1 + tc_coil (T - tnom_coil)).
- Phases: c_phase from each phase to VSS, which holds the core's own capacitance, the load and the wiring.
- Range: a plate of c_range from each phase to its switch terminal, a switch of conductance 1/r_switch between the terminals while RANGE is high, and r_terminal from each terminal to VSS.
- Core: a current g_core v_limit tanh(vd/v_limit) across the phases (g_core is negative, vd = PC - PC_B) while EN is high. The phases are held inside the rails by a conductance g_rail that sets in beyond VDD and below VSS with a knee of v_knee, and their common mode is held at VDD/2 by g_common. While EN is low both phases are clamped to VSS, and PC is released at 0.45 VDD of EN and PC_B at 0.55 VDD, so that every start has the same sign.
- DAC: the gyrator bias is i_base + i_step code, with code = CODE0 + 2 CODE1 + 4 CODE2 + 8 CODE3, each bit switching smoothly at VDD/2. The DAC is taken as exactly binary.
- Gyrator: an inductance La with v = d(La i)/dt across the phases, in parallel with a conductance ga. 1/La and ga are interpolated linearly in bias between 16 measured points (bias_k, la_k, ga_k), in rising order of bias.

La at each point is the large-signal value on the real phases, so it already holds the gyrator's compression, and the model adds no second current limit. The core's limiting only sets the amplitude, which moves the frequency by a few tenths of a percent through the harmonics.

| parameter | meaning | taken from |
|---|---|---|
| l_coil, r_coil, tc_coil | coil inductance, series resistance at 27 C, its temperature coefficient | AC run of pcg_coil at the corner's temperature and 10 K above it |
| c_phase | capacitance of each phase to VSS | core: fundamental on the recorded phases; load and wiring: AC run |
| c_range, r_switch | range plate and switch resistance | AC run of the core with RANGE high less RANGE low |
| g_core | differential conductance of the core and load at the DC point | AC run |
| i_base, i_step | DAC bias at code 0 and per LSB | least-squares line through the sensed bias at the 16 codes |
| bias_k, la_k, ga_k | gyrator bias, inductance and loss | fundamental on the recorded phases at each code |
| v_limit, g_rail, v_knee, g_common, g_clamp, v_logic | limiting and control shapes | fixed in the model (0.2 V, 0.2 S, 20 mV, 10 mS, 10 mS, 30 mV) |

## Model bench

The model bench is the command bench `model` of signoff/pcg.toml. model/bench.py runs it at one corner in the corner's own folder, through the header and netlist that signoff writes, and exits non-zero when a simulation or a measurement fails. model/measure.py holds its measurements, which tests/model checks. The steps are:

1. Two transistor records of pcg_top with its load, one for each range. EN rises at 10 ns, code 15 is held until 144 ns, and then CODE0 to CODE3 step down through every code every 20 ns, through 100 ohm with 50 ps edges. Each code's frequency comes from the rising zero crossings of PC - PC_B over the last 14 ns of its window. The codes run downwards because a record that starts at code 0 had not reached the gyrator's bias by the end of its first window at slow_cold, where the DAC's least current charges the M1 tail's gate from nothing.
2. A transient block run on the recorded high-range phases, fed through 1 ohm, with the same code steps. It holds two copies of the extracted pcg_core, each with its own pcg_dac. In one copy the DAC biases the gyrator through a 100 ohm sense resistor. In the other the gyrator's IBIAS is held at VSS through 10 kohm, so its tail carries no current. Over each code's window the fundamental of the differential current and voltage gives each copy's admittance Y. The gyrator is the difference, so La = -1/(w Im(Y_on - Y_off)) and ga = Re(Y_on - Y_off). The core's own differential capacitance is Im(Y_off)/w, averaged over the codes. The high range is used because the low range's records carry the range capacitors in both copies.
3. An AC run at the mean level of the phases and the mean frequency, with the core at RANGE low and high (tail off), the load with its wiring, and the coil.
4. Two model records with the same stimulus and the same measurement, and `freq_error_pct`, the largest of the 32 differences.

The core's capacitance is taken from the block transient and not from the AC run, because the pairs carry about 0.09 pF (differential) more while they switch than at the DC point, which is 3% of the tank. For the load and wiring, a hand run on the recorded phases at tt and code 15 gave the same capacitance as their AC run within 0.1%.

The gyrator is driven with the recorded phases, not a sinusoid, because the phases spend part of each cycle clipped near the rails, and an ideal sinusoid centred on VDD/2 gives an x about 40% high at code 15. La is taken in the high range only, which halves the block runs. The low range runs about 6% lower in frequency, and the low range's errors in the results below show what that leaves.

The swing settles within a few nanoseconds of a code step, but the gyrator's bias keeps moving for several tens of nanoseconds, so a code's frequency in the shared record can differ by a few tenths of a percent from a record held at that code (the tuning bench). The block run follows the same steps at the same times, so La is taken in exactly the state that the transistors are measured in, and the comparison is not affected.

## Results

Each row below is the output of `signoff sim signoff/pcg.toml model --corner CORNER` on the extracted core. The CPU time is the one that the bench prints for its ngspice runs.

| corner | freq_error_pct | worst setting | high range, codes 0 and 15 (MHz) | low range, codes 0 and 15 (MHz) | CPU time (s) |
|---|---|---|---|---|---|
| tt | 0.239 | low range, code 0 | 564.62, 587.91 | 531.64, 554.13 | 548 |
| slow_cold | 0.136 | high range, code 15 | 532.40, 531.84 | 501.20, 500.66 | 522 |

The frequencies in the table are those of the transistors in the shared record. The model's own parameters at the two corners are:

| parameter | tt | slow_cold |
|---|---|---|
| c_phase (pF) | 5.645 | 6.062 |
| c_range (pF) | 0.716 | 0.794 |
| r_switch (ohm) | 13.0 | 15.4 |
| g_core (mS) | -5.66 | -2.77 |
| i_base, i_step (uA) | 12.9, 4.54 | 8.87, 3.20 |
| La at codes 0 and 15 (nH) | 384, 172 | 1012, 1043 |

At slow_cold La barely changes with the code, because M1's tail is limited by triode headroom (Design failures, Tuning range). The high range's code 15 is still rising at the end of its window, so its 531.8 MHz lies below the 533.6 MHz that the tuning bench reads on a longer record.

## Tuning curve

`make tuning-curve` (outside CI) runs the model bench at tt at -40, 27 and 125 C and draws doc/tuning_curve.png with tools/tuning_curve.py: the model over every code of both ranges as lines, and the transistors of the same bench as circles. Each temperature has its own block runs, so the model's parameters are taken again there.

![Tuning curve at tt](tuning_curve.png)

| temperature | freq_error_pct | worst setting | CPU time (s) |
|---|---|---|---|
| -40 C | 0.112 | low range, code 0 | 604 |
| 27 C | 0.259 | low range, code 0 | 696 |
| 125 C | 0.513 | low range, code 0 | 759 |

The 27 C run repeats the tt row above with the same figures. Its CPU time is higher because the machine was busier, so the CPU times of this note are good to about 15%.

## Planted fault

tests/faults/dac_leg_weights.patch gives the DAC legs of CODE0 and CODE3 each other's widths, so CODE0 adds eight units of bias and CODE3 one. The transistors follow, while the model keeps its binary DAC.

With the patch applied to a copy of the project, `signoff sim signoff/pcg.toml model --corner tt` there gives freq_error_pct = 2.054, which misses the row by 0.05%. The largest errors are at code 0 (2.02% high range, 2.05% low range) and code 8 (1.65%). The margin is small for two reasons. The bench's least-squares line through the scrambled biases absorbs part of the fault, and the shared record jumps by up to seven units of bias between neighbouring codes, so neither the transistors nor the block run settle, and their contrast is smaller than between records held at each code. Since a fault reruns its row at every corner, and the model bench costs about 52 CPU minutes over four corners, the [[fault]] entry of signoff/pcg.toml expects the DAC bench's row dac_monotonic to fail instead: the patch drops IBIAS by about 13 mean steps from code 7 to code 8 at every corner.
