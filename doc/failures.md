# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at tt unless the entry says otherwise.

## Generator

- The first integrated pcg_top latched with both phases near 0.13 V. The gyrator's M1 pair sinks its tail current from the phases, and the 8 um PMOS cross-coupled pair could not source it. The PMOS pair was widened (40 um, later 28 um once M1 shrank).
- With a 4 um NMOS pair the phases swung only 64% of VDD. In a 2N2P core without a tail source the swing is set by the current that the pair can switch, not by its small-signal gm. The NMOS pair is now 16 um and the swing is about 80%.
- The first gyrator gave a large-signal x of 0.10 at code 15 against 0.85. The X nodes' common mode sat near 0.55 V, so the M1 tail mirror was in triode at 60 to 75 mV. Wider, shorter PMOS loads (24 um, 0.3 um) lift the X common mode, and x at code 15 is now 0.40 (gyrator bench). M1 still compresses, because its drain follows the phase to VSS for part of every cycle, and range_high stays pending.
- Codes above about 12 never started. With the phases clamped at VDD and the full-code tail already on, M1 pulled both phases to about 0.27 V, which turns M2 off, lifts X and keeps M1 fully on, a stable DC state. A small NOR on PC and PC_B now pulls the tail mirror's gate low while both phases sit below an NMOS threshold. A first fix with a 40 ns RC on the tail gate also started, but left the frequency settling for more than 150 ns.
- At code 3 the generator reached only 586 MHz for 4.98 mW. The 40 um PMOS pair and the 100 um M1 devices added about 0.4 pF a phase, so the 600 MHz setting needed a large x. With a 28 um PMOS pair and 60 um M1 devices the code nearest 600 MHz (code 4) runs at 601 MHz.
- The generator did not start at slow_hot and slow_cold (ss, 1.08 V). At slow_hot with code 4 the phases settled together at 0.39 V (probe at ss, 125 C), just above the start-up NOR's trip of 0.38 V, so the tail stayed on, and at slow_cold Vtn + |Vtp| (0.99 V) left the directly cross-coupled pairs in weak inversion at their DC point. Two fixes on that core were tried by hand and not kept: a NOR tripping near 0.5 V with a 32 um NMOS pair, which held the tail off while the tank ran, and a fast NOR with its own filter. The core was then rebuilt: the NMOS pair's gates are coupled through cap_cmim and biased from a replica on IPAIR, the NOR is gone, and a differential swing detector keeps the M1 tail off at the DC point. The start-up bench gives a margin of 2.87, 2.08, 2.93 and 4.59 at tt, slow_hot, slow_cold and fast_cold.
- With the landed core, the 600 MHz setting swung only 62% of VDD at tt and 125 C (half the peak-to-peak of PC - PC_B over the last 5 ns of the drift record), below the 70% that the swing row asks for. The tuning bench reads the swing at the corner's own temperature only, so it did not show. With the rebuilt core the drift bench's 125 C records run above 70% and give a frequency at tt, slow_hot and fast_cold (whole run on the extracted core).
- The range switch's terminal divider was 21 kohm a leg, not the 200 kohm intended, because rppd is 260 ohm a square. It drew 29 uA and was not gated by EN. It is now rhigh at 200 kohm a leg with an NMOS footer on EN.
- A RANGE change from the low to the high range on the running generator leaves the off-switch terminals near VSS, and the divider needs about 1.5 us to lift them to mid-rail. Until then their coupled swing takes them down to -0.50 V, the junction forward bias that the mid-rail bias was meant to avoid. The rerun on the rebuilt core (`make range-step` at tt, schematic core, 1,452 CPU seconds) gave the same: 1,500 ns to 0.593 V and -0.503 V at the lowest, while the frequency settled within 50 ns of each step in both directions (566.9 MHz low, 604.9 MHz high) and the terminals reached VSS within 50 ns in the low range. The terminals are also at VSS while EN is low, so every enable in the high range passes through the same 1.5 us. The terminals are now precharged: for about 35 ns after HOLD falls, 10 kohm legs tie each to mid-rail, and the switch stays on for the first 10 ns and opens over the next 10 ns, so that it lets go of terminals that are already at mid-rail. A first version that opened the switch at once still dipped to -0.51 V, because the terminals took their coupled swing from wherever the phase stood at that instant. A review of the precharge then found that a pulse of HOLD shorter than the delays never fired it (P1 in doc/design_review.rst), so HOLD rising now empties the delay sections at once. The range step (bench/range_step.sp, schematic core, `signoff sim steps/pcg_steps.toml range_step` at the four corners) now gives the lowest terminal voltages below, and the terminals are within 10% of VDD of mid-rail within 10 ns of each event.

  | event | tt | slow_hot | slow_cold | fast_cold |
  |---|---|---|---|---|
  | EN rises in the high range | -0.033 V | -0.029 V | -0.026 V | -0.090 V |
  | RANGE falls | -0.031 V | -0.034 V | -0.043 V | -0.036 V |
  | RANGE high for 20 ns | -0.023 V | -0.032 V | -0.040 V | -0.065 V |

- The range capacitors added 31% to the tank, and the gyrator spans only 9% within a range, so the ranges did not overlap at tt (low range code 15 at 541 MHz against high range code 0 at 566 MHz). The range capacitors were cut to 0.8 pF each, which adds 14%.

- With a 20 uA pair bias the start-up margin at slow_hot was 1.70 (start-up bench), because the coil's resistance there is 38% above its 27 C value. The pair bias is now 30 uA, which gives 2.08.
- The swing at slow_hot was 66.9% with a 40 um PMOS pair (tuning bench, before the gyrator enable was mended). The pull-up at 125 C sets it, so the PMOS pair is now 56 um, which gives 76 to 81% at slow_hot in hand runs of pcg_top at codes 0 and 15. This moved the code nearest 600 MHz at tt from 6 to 12.
- With the phases held at VSS while disabled, RANGE did nothing in a transient. Enable steps the phases' common mode from 0 to about 0.6 V, the on switch's terminals followed it through the range capacitors, and the 200 kohm divider took 0.6 us to pull them back, so the switch stayed off. The terminals are now pulled to VSS directly in the low range.
- In the high range the same step lifted the off terminals, held at VDD through the divider while disabled, to 2.3 V at tt and 2.6 V at fast_cold after every enable (design review, case C7). The terminals are now held at VSS whenever EN is low or RANGE is high, and the divider's top opens with them.
- The first gyrator enable was a 2 um series switch in the DAC current. It could not pass IBIAS, so the code had no effect above about code 3 at the slow corners (design review, case C3). The switch now sits on the tail mirror's gate.
- Driven in common mode, the enabled gyrator showed -8.7 mS at 200 MHz (gyrator alone, AC at tt). A common-mode rise on the phases raises M2's current through its tail's capacitance, lowers the X common mode and cuts M1's current. Splitting the integrating capacitor about the load gates made the loads act as diodes for the X common mode and reduced this to about -2 mS at tt. Smaller tail devices gave -0.5 mS but changed the mirror ratios. The gyrator_common_mode row stays pending. The tank itself has a large positive common-mode conductance from the pairs, so this is not an oscillation of the core.

## Tuning range

The ranges stay pending after the attempts below. Figures of attempts 2 and 3 come from hand runs of a lumped fixture (the core, the coil and a 4.7 pF cap_cmim load a phase, ideal PTAT bias currents) and of the gyrator alone driven by sinusoids of 0.45 VDD, outside the project's benches.

1. The landed gyrator (M1 of 60 um, a 128-unit tail, PMOS loads acting as diodes for the X common mode) reached 625 MHz at code 15 at tt (tuning bench), with an x of about 0.28 in the circuit. The generator did not start at the slow corners.
2. X was lifted by shifting the load gates below the X common mode, and a PMOS feed supplied 90% of M1's current into the phases. Code 15 at tt reached 650 to 790 MHz, but at slow_hot the swing fell to 0 to 60% and the detector relaxed the amplitude. The feed adds loss where it leaves saturation at the top of the swing.
3. M1's gates were coupled from X and biased from a replica, and separately M1 was made a class-C pair with a tail a side. The first gave x from 0.05 to 0.30 at tt but a loss of 2.5 to 3.8 mS, and the tank died at tt and slow_hot with code 15. The second had a loss of only 0.1 to 0.3 mS but x of at most 0.13.

The cause common to all three is that M1's drains sit on the rail-to-rail phases. The tail node is pinned near the phase trough for much of each cycle, so the tail mirror is in triode and delivers 2.2 mA of its 10.9 mA at tt and 0.5 of 8.5 mA at slow_cold (design review, case C2), and a wider M1 steers the tail to the high phase, which is a loss. The kept design has a 24 um M1 and a 100 mV X shift. Its best figures are in signoff/pending.

### Class-B gyrator on VSS

The review of the drawn core (X1) showed that no tail pair can reach range_high at the slow corners, so three attempts moved M1 and M2 onto VSS as the plan's direction has it. Each ran on the lumped fixture (bench/lumped.sp: the core cell by cell on 5.3 pF of cap_cmim a phase, the coil, the DAC and an ideal PTAT IREF, `make fixture` or `signoff sim fixture/pcg_fixture.toml lumped` at the four corners) with candidate cells on work branches that did not land. The tank alone rings near 545 MHz at tt, 520 MHz at the slow corners and 565 to 573 MHz at fast_cold on this fixture, so range_high needs x of about 0.55 at code 15 at the slow corners. The landed core on the same fixture gives 593.6, 550.6, 531.7 and 641.6 MHz at high range code 15 (x 0.19, 0.12, 0.04 and 0.28 at tt, slow_hot, slow_cold and fast_cold).

| attempt | gyrator and pair | high range code 15 at tt, slow_hot, slow_cold, fast_cold (MHz) | x at code 15 | other |
|---|---|---|---|---|
| 1 | M1 80 um on VSS, gates coupled from X through 0.49 pF and biased from a 2 um replica on IGYR; M2 10 um on VSS, coupled from the phases and DC-biased from the X common mode; PMOS loads at 6 times IBIAS; landed pair | 628.7, no figure, 556.2, 689.0 | 0.32, none, 0.14, 0.45 | g 1.0 mS and 6.0 mW at tt, swing 94% |
| 2 | M2 as a tailed pair (40 um, 16 times IBIAS), loads as diodes on the X common mode; separately a pair with a peak comparator on a 200 um header and cap-coupled PMOS gates | 590.5, 527.5, 537.8, 635.1 (swing held near 80% by a bench loop) | 0.16, 0.02, 0.05, 0.22 | g 2.3 mS at tt; the new pair let M1 pull the phases' mean to 0.2 V at tt code 15, and the oscillation collapsed and restarted |
| 3 | attempt 1 with M1's sources on a footer of 80 times IBIAS gated by ENG, and M1's bias from a 6 um replica on a copy of IBIAS, so it follows the code | 598.9, 548.8, 550.2, 632.1 | 0.21, 0.11, 0.11, 0.24 | start-up margin 2.26 to 7.43, swing 79 to 109%, 5.35 mW at code 15 at tt |

The figures are those that each attempt's fixture runs printed, the first from the fixture run r8, the second from d1 (gyrator, with the pair's swing held by a bench loop) and c1 (pair), the third from f2 and f2b.

What bounds this family, from the waveforms of these runs:

- Current drawn while the phase is above mid-rail is loss, and current drawn below it is gain. At slow_cold, code 15, M1A peaks at 4.3 mA with its gate at 0.97 V as PC falls through 0.49 V, and 0.2 ns later PC is at 0.04 V, where M1A is in triode and its current falls to zero. The useful window is about 0.35 ns of a 1.82 ns period, so M1's mean current at the slow corners saturated near 2 mA where about 5 mA is needed. Size sweeps at slow_cold (M1 80 to 240 um, loads 6 to 24 times IBIAS, M2 10 to 60 um, gate resistors up to 1.6 kohm) all stayed at x of 0.05 to 0.16.
- M1's gate cannot go higher. X's top is about VDD less the PMOS loads' saturation voltage, about 1.0 V at 1.08 V, and the coupling capacitor divides it further, which leaves 0.35 to 0.4 V of overdrive at the peak at ss and -40 C. x at slow_cold rose from 0.105 at 1.08 V to 0.221 at 1.32 V on the same cell.
- A wider M1 loads X with its gate, and more load current moves X earlier in the cycle, where M1's current is loss. With loads at 12 times IBIAS x at tt rose to 0.35 but g to 2.1 mS, while slow_cold stayed at 0.11.
- With M1 and M2 on VSS the X common mode has a latch. A dip of the swing lifts both X nodes, both M1 gates follow, M1 holds both phases near VSS and M2 loses its drive. Attempt 2 met it on the held-swing fixture and attempt 3 with a footer of 160 times IBIAS (slow_cold code 15 at 419.6 MHz with x of -0.27), which is why attempt 3's footer stops at 80 times IBIAS.
- A phase lag in M1's gate drive lowers the loss as expected, but costs gate swing. At tt, 0.8 and 1.6 kohm in series with M1's gates lowered g over x from 2.56 to 1.94 and 1.63 mS, while x fell from 0.21 to 0.16 and 0.13.

These three attempts reached x of 0.1 to 0.15 at slow_cold, and this record first concluded that an NMOS M1 on VSS working from a 1.08 V phase at -40 C could do no better. That conclusion was wrong, and the bound below shows it. The attempts were limited by their gate drive, which peaked too low or too early, and by the landed pull-up, not by M1 or the trough.

### The bound of an M1 on VSS

fixture/bound.sp is the lumped fixture with the landed pcg_pair and pcg_range, 28 um more PMOS pull-up straight on VDD, and in place of the gyrator an M1 pair of 100 um a side on VSS whose gates follow an ideal quadrature drive: bias plus gain times the integral of PC - PC_B over 1 pF, clipped to 0 to 1.1 V, so that M1A's gate peaks as PC falls through mid-rail. It is a measurement of what the drive must do, not a design. High range, bias 0.35 V (`signoff sim fixture/pcg_fixture.toml bound --corner tt,slow_hot,slow_cold,fast_cold --at gain=2.0m,2.5m,3.0m`):

| corner | gain (mA/V) | frequency (MHz) | x | loss (mS) | swing (%) | power (mW) | M1 mean a side (mA) | gate peak (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.0 | 680.7 | 0.54 | 1.61 | 99.4 | 7.18 | 2.93 | 0.94 |
| slow_hot | 2.0 | 616.0 | 0.39 | 1.18 | 92.2 | 4.48 | 1.94 | 0.88 |
| slow_hot | 2.5 | 644.9 | 0.51 | 1.71 | 88.0 | 5.20 | 2.31 | 0.96 |
| slow_hot | 3.0 | 670.5 | 0.62 | 2.20 | 84.1 | 5.76 | 2.59 | 1.02 |
| slow_cold | 2.0 | 613.8 | 0.36 | 1.08 | 99.4 | 4.00 | 1.90 | 0.94 |
| slow_cold | 2.5 | 647.3 | 0.49 | 1.72 | 94.7 | 4.92 | 2.35 | 1.01 |
| slow_cold | 3.0 | 676.4 | 0.61 | 2.30 | 90.4 | 5.63 | 2.68 | 1.07 |
| fast_cold | 2.0 | 753.4 | 0.73 | 1.90 | 103.2 | 11.23 | 4.22 | 0.98 |

With the drive off (`--at gain=0 --at bias=0 --at range_bit=0,1`) the tank with M1's capacitance rings at 532.3, 514.1, 515.8 and 544.4 MHz in the high range and 501.5, 482.7, 485.0 and 515.2 MHz in the low range at tt, slow_hot, slow_cold and fast_cold. At tt with bias 0.25 V and gain 1.5 mA/V the bound gives 598.5 MHz (x 0.21, loss 0.35 mS) at 3.52 mW without the extra pull-up and 601.5 MHz at 4.30 mW with it (`--corner tt --at bias=0.25 --at gain=1.5m --at extra_pullup=0.5,28`). So an ideal drive reaches the 650 MHz margin at both slow corners near a 1.0 V gate peak, and the 600 MHz setting near 3.5 mW. Its ratio of loss to susceptance is 0.19 at tt and 0.35 to 0.43 at slow_cold.

### The ramp drive on the lumped fixture

The plan's drive makes X a current-defined ramp: PMOS mirror loads charge XA and XB with a multiple of IBIAS, M2 coupled from the phases pulls X down, and X peaks as its phase crosses mid-rail. fixture/class_b.sp runs the candidate cell fixture/gyrator_class_b.sp on the same fixture, with the swing detector gating the loads and an ideal bench current `ibias` standing in for the DAC. Each run prints the frequency, x and the loss from the fundamental of M1's current, the swing, the power with the cell's own supply (x_stage_mw), X's top and bottom, and the time of XB's peak after PC's falling crossing. A 200 ns run takes about 21 CPU seconds (0.11 CPU seconds per simulated ns). Four attempts:

1. M2 with a foot a side of twice the load current, its gates coupled from the phases and biased from a replica. With the replica fed only while the detector enabled the loads, M2's gates were still charging when the loads lifted both X nodes, and M1 held both phases at VSS. Fed whenever EN is high, the replica either left M2 on through most of the cycle (X barely moved) or, biased lower, left the common-mode latch of the class-B attempts: a drop of the phases' common mode couples M2's gates down, M2 turns off, both X nodes rise and M1 holds the phases at VSS. This state of the cell was not kept.
2. M2 as a differential pair on one foot of 2.25 times the load current, which breaks that latch while the foot is saturated, M2's gate common mode from a replica on a resistor (foot_kohm), and a poly resistor in series with each M2 gate to delay X (lag_length). `signoff sim fixture/pcg_fixture.toml class_b --corner tt,slow_hot,slow_cold,fast_cold --at ibias=20u,40u,55u --at foot_kohm=5,10 --at feed=0 --at extra_pullup=28 --at up_width=4`, M1 100 um:

   | corner | ibias, foot | frequency (MHz) | x | loss (mS) | swing (%) | power (mW) | X stage (mW) | X bottom, top (V) |
   |---|---|---|---|---|---|---|---|---|
   | tt | 20 uA, 10 kohm | 593.1 | 0.22 | 1.02 | 102.0 | 5.50 | 0.47 | 0.21, 0.72 |
   | slow_hot | 55 uA, 5 kohm | 654.5 | 0.57 | 3.16 | 72.9 | 7.08 | 0.89 | 0.17, 0.84 |
   | slow_cold | 55 uA, 5 kohm | 620.8 | 0.40 | 1.99 | 92.8 | 5.80 | 0.86 | 0.09, 0.87 |
   | fast_cold | 20 uA, 10 kohm | 708.8 | 0.62 | 4.34 | 97.9 | 15.26 | 0.55 | 0.35, 0.86 |

   x does not rise with ibias everywhere: with the 10 kohm foot it falls from 0.36 to 0.24 between 40 and 55 uA at tt. With M1 60 um and no extra pull-up the tt point nearest 600 MHz was 598.8 MHz at 4.53 mW (`--corner tt --at ibias=20u --at foot_kohm=10 --at extra_pullup=0.5 --at m1_width=60 --at feed=0 --at up_width=4`), but that cell does not reach the slow corners.
3. Loads three times wider (up_width 12, for a higher X top), 56 um more PMOS pull-up, and either on VDD (feed=0) or on a PMOS mirror of the load bias with 40 units of IBIAS (feed=1), so that the pull-up grows with the code. `signoff sim fixture/pcg_fixture.toml class_b --corner tt,slow_hot,slow_cold,fast_cold --at ibias=20u,70u,85u --at feed=0,1`, and for the low biases `--corner tt,fast_cold --at ibias=5u,10u,15u,25u,30u --at feed=0`:

   | corner | feed, ibias | frequency (MHz) | x | loss (mS) | swing (%) | power (mW) | X bottom, top (V) |
   |---|---|---|---|---|---|---|---|
   | slow_hot | VDD, 70 uA | 693.5 | 0.78 | 4.23 | 79.1 | 9.58 | 0.19, 0.93 |
   | slow_cold | VDD, 70 uA | 650.4 | 0.55 | 2.63 | 97.1 | 7.74 | 0.10, 0.92 |
   | slow_cold | mirror, 85 uA | 654.4 | 0.57 | 3.20 | 79.0 | 7.14 | 0.12, 0.90 |
   | tt | VDD, 25 uA | 637.5 | 0.44 | 2.51 | 99.0 | 9.34 | 0.31, 0.84 |
   | tt | VDD, 5 to 15 uA | none | | | | | |
   | fast_cold | VDD, 15 uA | 577.7 | 0.11 | 1.23 | 111.4 | 7.93 | 0.04, 0.86 |
   | fast_cold | VDD, 30 uA | 785.4 | 1.08 | 7.34 | 90.4 | 24.59 | 0.47, 0.97 |

   With the pull-up on VDD both slow corners reach 650 MHz at 79 to 97% swing at 70 uA, but the tank at tt does not oscillate at 5 to 15 uA, the tt points that run cost 8.5 to 9.3 mW above 630 MHz, and fast_cold jumps from 578 to 785 MHz between 15 and 30 uA. With the pull-up on the mirror, slow_hot relaxes (the swing builds, both X nodes rise, both phases collapse for about 30 ns, and it restarts), tt does not start at 20 uA and fast_cold latches.

4. M1's gates coupled from X through 2.4 pF of cap_cmim a side (40 by 40 um) and restored once a cycle to a floor that follows the code (0.04 V at 8 uA, 0.23 V at 65 uA), so a rise of both X nodes reaches M1 only until its gate discharges (about 70 ns) and never as a DC state. M2 has a foot a side of three times the load current, so X clips only at its bottom, where M1 is off, and an NMOS clamp on each X node, driven from a third of XA + XB, sinks current only when both X nodes rise together. M1 is 64 um, since its gate is most of X's load. fixture/class_b2.sp with fixture/gyrator_class_b2.sp, 36 um of extra PMOS pull-up on VDD (`signoff sim fixture/pcg_fixture.toml class_b2 --corner tt,slow_hot,slow_cold,fast_cold` at the default 65 uA, `--at ibias=8u` and `--at ibias=8u --at range_bit=1`, and at tt `--at ibias=20.5u` with the extra pull-up and `--at ibias=19.5u --at extra_pullup=0.5` without it):

   | corner | ibias | frequency (MHz) | x | loss (mS) | swing (%) | power (mW) | X stage (mW) | M1 gate bottom, top (V) |
   |---|---|---|---|---|---|---|---|---|
   | slow_hot | 65 uA | 652.9 | 0.57 | 3.28 | 76.5 | 7.72 | 1.15 | 0.23, 0.97 |
   | slow_cold | 65 uA | 677.9 | 0.66 | 3.58 | 83.0 | 7.91 | 1.09 | 0.23, 1.04 |
   | tt | 65 uA | 763.2 | 0.96 | 4.82 | 84.0 | 13.56 | 1.39 | 0.25, 1.08 |
   | fast_cold | 65 uA | 872.7 | 1.40 | 5.81 | 91.8 | 21.83 | 1.66 | 0.24, 1.15 |
   | tt, slow_hot, slow_cold, fast_cold | 8 uA | 532.0, 514.9, 514.3, 544.1 | 0.00 to 0.01 | | | | | |
   | fast_cold, low range | 8 uA | 516.5 | 0.01 | 0.13 | 108.8 | 3.18 | 0.31 | 0.04, 0.52 |
   | tt | 20.5 uA | 598.1 | 0.25 | 1.00 | 103.6 | 5.76 | 0.54 | |
   | tt, no extra pull-up | 19.5 uA | 599.9 | 0.21 | 0.91 | 95.0 | 4.63 | 0.52 | 0.08, 0.77 |

   This is the first drive to reach 650 MHz at 75% swing at both slow corners without a latch at the top or the bottom bias, and at slow_cold it matches the bound's reach (677.9 MHz at x 0.66 against 676.4 MHz at x 0.61). It still misses the fixed point: the 600 MHz setting at tt costs 5.76 mW with the pull-up that slow_hot needs (4.63 mW without it, 3.5 mW for the bound), and slow_hot has only 2.9 MHz and 1.5 points of swing in hand. At the slow corners at 65 uA the swing collapses once during start-up (75 to 84 ns at slow_cold, 63 to 69 ns at slow_hot), when the pair reaches full swing before the X stage engages and M1's first peaks (about 17 mA) pull both phases low; it recovers by itself. With 10 kohm M2 bias resistors the collapse goes, and slow_hot falls to 649.8 MHz at 74.4%. The bias that puts tt near 600 MHz (about 20 uA) is about code 2 of the landed DAC, and tt spans 532 to 763 MHz from 8 to 65 uA, so the code needs a base current under a much smaller binary step (architecture, Risks). A review of this cell on the fixture (doc/design_review.rst, B1 to B7) found that its extra pull-up on VDD keeps the tank ringing while EN is low, that with the landed DAC its X current follows PTAT and moves code 2 at tt by -6.4% at -40 C, that the low range at code 15 swings 68.9% at slow_hot, and that a code moves the frequency about 6% at tt. Kicks were not run on this cell.

What separates the ramp drive from the bound:

- At the slow corners X's top is VDD less the loads' saturation voltage, 0.84 to 0.93 V, where the bound needs a gate peak of 0.96 to 1.01 V for 650 MHz, so the ramp needs more current and more pull-up for the same x. X's bottom is pinned at M2's foot, 0.1 to 0.35 V, so at fast_cold the lowest bias still leaves M1 conducting (x 0.62 at 20 uA with the 10 kohm foot), while the low range must fall to 550 MHz there.
- X's peak comes up to 230 ps before PC's falling crossing (and up to 45 ps after it at a few points), and even where it is on time M1's current leads. M1's gate-drain capacitance couples its own phase into X and moves the peak earlier, and after the crossing M1's drain falls into triode and its current collapses, so the fundamental of M1's current leads quadrature. At tt the ratio of loss to susceptance is 0.5 to 0.9, against 0.19 for the bound. Series resistors in M2's gates and neutralising capacitors from the opposite phase lower the loss, but lower x about as much.
- The common mode of X and the phases is a loop through M1 and M2 with a latched state at both X nodes high. The shared foot breaks it only while the foot stays saturated, so it comes back where the phases' common mode drops (slow_hot with the mirror pull-up, fast_cold) and at low bias.
- The X stage costs 0.4 to 2.0 mW, which the bound does not pay, and a pull-up strong enough for slow_hot costs more at tt than the 600 MHz setting allows.

The first three bullets describe attempts 1 to 3. Attempt 4 removes the first and the third by coupling M1's gates from X with a restored floor, and its remaining gap is the loss: its loss per unit x is 1.5 times the bound's at slow_cold and 2.6 times at tt, because X rises over the whole time that M2 is off, so M1's gate passes its threshold from PC's peak onward (about 450 ps before the falling crossing at tt), and M1's current is cut after the crossing by its drain. Delaying X moves M1's conduction further into that triode region and costs x about as fast as it saves loss. Together with the pull-up, which is sized for slow_hot and drives tt to 104% swing (about 1.1 mW), this keeps the 600 MHz setting above 4.5 mW. The pull-up must follow the amplitude rather than the code: a feed that grows with the code starved M1 at slow_hot and relaxed in attempts 3 and 4. No state met the whole acceptance (650 MHz at 75% swing at both slow corners, no latch at any corner or bias, and the 600 MHz setting at tt at 4.5 mW), so the landed core keeps its tailed gyrator and the candidates stay on the fixture.

### A pull-up that follows the amplitude

Attempt 4 showed that the pull-up must follow the amplitude, so attempt 5 keeps its gyrator (fixture/gyrator_class_b2.sp) and changes the pair and the DAC. fixture/class_b3.sp runs it with the DAC in place of the ideal bench current (`dac=0` and `ibias` bring the ideal current back).

- The pair (fixture/pair_regulated.sp) has 110 um PMOS devices behind one 300 um header. The header's gate LEVEL is set by a level loop. The higher of PC, PC_B and REF (0.62 of VDD, from an rhigh divider) takes a 30 uA tail, the phase devices' share of it is mirrored onto a hold capacitor against a fixed 15 uA, and so the swing settles where the upper phase spends half of each cycle above REF. While EN is low LEVEL sits at VDD, and the hold capacitor's lower plate falls with EN, which kicks LEVEL near VSS, so the pull-up is at full strength from the first cycle. This replaces attempt 4's 36 um on VDD, which was ungated (design review, B1).
- The DAC (fixture/dac_ranged.sp) gives a 4.5 uA base from the fixed leg and 4.5 uA a code step in the high range. In the low range a second diode halves the step, since that range has only to reach the overlap. Its reference is a temperature-flat 20 uA (`ptat=1` gives the landed PTAT law).

`signoff sim fixture/pcg_fixture.toml class_b3 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,3,15 --at range_bit=0,1` and `--corner tt --at code=2,4`:

| corner | high range code 0, 3, 15 (MHz) | low range code 0, 3, 15 (MHz) | swing, least (%) | code 15 high range: x, loss (mS), swing (%) |
|---|---|---|---|---|
| tt | 538.0, 596.3, 760.0 | 506.2, 525.3, 656.6 | 77.6 | 0.97, 5.31, 77.6 |
| slow_hot | 515.0, 546.8, 651.7 | 483.4, 493.1, 576.0 | 72.2 (low range, code 0) | 0.58, 3.41, 76.5 |
| slow_cold | 517.7, 535.9, 665.5 | 486.4, 488.5, 582.6 | 79.5 | 0.62, 3.49, 79.5 |
| fast_cold | 562.8, 656.9, 866.0 | 530.6, 566.8, 739.8 | 77.6 | 1.35, 6.97, 77.6 |

Every setting runs without a latch, both slow corners reach 650 MHz at code 15, code 0 of the low range stays below 550 MHz, and the ranges overlap by 61 to 177 MHz. At tt, codes 2, 3 and 4 give 566.9, 596.3 and 623.4 MHz, and code 3 draws 4.39 mW (0.53 mW in the X stage) against 5.76 mW for attempt 4. With the flat reference code 3 moves by -1.1% and -0.2% at -40 and 125 C at tt, -1.2% and +0.8% at ss and 1.08 V, and -0.2% and -2.3% at fast_cold (`--corner tt,slow_hot,slow_cold,fast_cold --at code=3 --at temp=-40,27,125`).

Two figures miss. The least swing is 72.2% at slow_hot in the low range at code 0, and 74.0 and 74.7% at slow_hot in the low range at code 3 and the high range at code 0, because the level loop settles lower at 125 C, and the supply moves code 3 too far (`--corner tt,slow_hot,slow_cold,fast_cold --at code=3 --at vdd=1.08,1.2,1.32`):

| corner | 1.08, 1.2, 1.32 V (MHz) | shift (%) |
|---|---|---|
| tt | 578.5, 596.3, 613.5 | -3.0, +2.9 |
| slow_hot | 546.8, 560.2, 572.6 | -2.4, +2.2 |
| slow_cold | 535.9, 551.8, 568.6 | -2.9, +3.0 |
| fast_cold | 613.5, 635.4, 656.9 | -3.4, +3.4 |

The landed core holds the same row at 1.8 to 2.1%, so this cell would land worse. The cause is M1's gate drive. X's top is VDD less the loads' saturation voltage, and M1's gate peak follows it (0.70, 0.77 and 0.83 V at tt), while the DAC's output rises about 5% for each 0.12 V (19.05, 20.17 and 21.20 uA). On the same fixture at tt with an ideal 20.17 uA IBIAS the shift is -2.1% and +1.8%, and with the X stage also on a fixed 1.2 V supply it is -0.5% and +0.1% (`--corner tt --at dac=0 --at ibias=20.17u --at vdd=1.08,1.2,1.32 --at split=0,1`). A cascode under the DAC's code legs was tried in hand runs of a copy of fixture/dac_ranged.sp and not kept. Biased from a long diode it left the legs in triode at slow_cold (code 15 gave 38 to 51 uA instead of 64), and it only moved the tt shift to -2.3% and +2.2%.

Attempt 6 (fixture/class_b4.sp with fixture/gyrator_peak.sp) restores M1's gate peaks instead of its troughs, to TOP, the gate voltage at which a replica of M1 carries rep_units of IBIAS, so that M1's peak current follows the code and not VDD. At tt code 3 the supply shift falls to -0.8% and +0.7% (596.7, 601.8 and 606.0 MHz, `signoff sim fixture/pcg_fixture.toml class_b4 --corner tt --at code=3 --at vdd=1.08,1.32` and `--at code=3,6 --at drain_kohm=30,100`), but M1 now conducts from a higher trough (0.11 V against 0.08 V), its loss is 1.47 mS at x 0.25 against 1.03 mS at x 0.23 for attempt 5, and code 3 draws 5.05 mW at 601.8 MHz. With weaker restore resistors (100 kohm) the loss falls, but the gate troughs go to -0.05 to -0.22 V, below VSS, and x falls with them.

So the level loop closes the tt power, and a drive whose gate peak is set by a replica closes the supply row, but neither cell has both. The ideal stand-in for the X stage (a fixed supply and an ideal IBIAS) reaches +-0.5% on the same fixture, and the bound above reaches the 600 MHz setting at 3.52 mW.

Attempt 7 (fixture/class_b5.sp with fixture/gyrator_clip.sp) keeps attempt 5's trough restore and instead clips X's top with a PMOS on each X node whose gate follows the same replica. The clip is soft, X's top still moves from 0.64 to 0.71 V over the supply, and the flat top moves X's peak 130 to 160 ps ahead of PC's falling crossing. At tt code 3 it gives 563.8, 572.1 and 579.7 MHz at 1.08, 1.2 and 1.32 V with a loss of 0.86 mS at x 0.12, about 6.9 mS per unit x against 4.5 for attempt 5 (`signoff sim fixture/pcg_fixture.toml class_b5 --corner tt --at code=3 --at vdd=1.08,1.2,1.32 --at rep_units=1,2`).

### Supply compensation in the DAC

Attempt 8 (fixture/class_b6.sp) is attempt 5 with three changes, made after the review of attempt 5 (doc/design_review.rst, L1 to L8).

- The DAC (fixture/dac_compensated.sp) takes back from IBIAS a current that grows with VDD, set by 30 kohm of rppd from VDD into an NMOS diode, and its base is raised to hold code 3 near 600 MHz at tt. IBIAS at code 3 then falls from 20.65 to 18.76 uA from 1.08 to 1.32 V at tt, which cancels most of the X stage's own rise. rppd was chosen over rhigh because rhigh moves by -20% at 125 C and rppd by +2% (an operating-point run of both at tt).
- The code current passes a 60 kohm and 0.2 pF low-pass before the output mirror. A step from code 0 to 15 on the running generator collapsed the swing to 0.03 V at slow_cold and 0.01 V at slow_hot without it (L1), because M1's loss rose faster than the level loop could open the header. With 20 and 40 kohm the collapse stayed, and with 100 kohm the frequency at code 15 needed 200 ns from EN to settle within 1% at slow_cold.
- REF's lower leg is 70% rhigh and 30% rppd by resistance, so REF rises about 3% at 125 C, and the divider is set to 0.64 of VDD. The detector alone settled the swing 8 points lower at slow_hot than at tt (L5). The X capacitor is 1.2 um (L8).

`signoff sim fixture/pcg_fixture.toml class_b6 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at range_bit=0,1` (128 runs, 0.1 CPU s per simulated ns):

| corner | high range code 0, 3, 15 (MHz) | low range code 0, 15 (MHz) | overlap (MHz) | least swing (%) | least step (MHz) |
|---|---|---|---|---|---|
| tt | 538.0, 593.5, 756.4 | 506.3, 651.9 | 113.9 | 78.8 | 2.9 |
| slow_hot | 518.8, 562.9, 653.5 | 488.0, 581.1 | 62.3 | 75.8 | 3.5 |
| slow_cold | 517.8, 548.0, 662.0 | 486.7, 583.0 | 65.2 | 78.6 | 1.2 |
| fast_cold | 561.4, 607.5, 851.0 | 529.0, 712.0 | 150.6 | 79.7 | 0.2 |

The frequency rises with the code over all 16 codes in both ranges at every corner, both slow corners reach 650 MHz at code 15 at 77.1 and 78.6% swing, and no setting latches. At tt codes 2, 3 and 4 give 566.3, 593.5 and 619.4 MHz, and code 3 draws 4.42 mW, 0.52 mW of it in the X stage. Code 3 moves by these amounts (`--corner tt,slow_hot,slow_cold,fast_cold --at code=3 --at vdd=1.08,1.2,1.32` and `--corner tt,slow_hot,fast_cold --at code=3 --at temp=-40,27,125`):

| corner | 1.08, 1.2, 1.32 V (%) | -40, 125 C at the corner's supply (%) |
|---|---|---|
| tt | -1.2, +0.5 | -1.5, +0.4 |
| slow_hot and slow_cold (ss, 1.08 V) | -1.4, +0.8 at 125 C; -1.9, +1.2 at -40 C | -1.7, +1.0 |
| fast_cold (ff, 1.32 V) | -0.6, -0.2 | -1.1, +0.0 |

Time-domain probes of the same deck with pwl sources on EN and the code bits (outside the repository) gave these. A step from code 0 to 15 in the high range keeps at least 0.57 V peak to peak at slow_cold and 0.58 V at slow_hot and settles within 0.5% 107 to 123 ns after the step. From EN at code 15 the swing stays above 90% of its final value from 36 ns after EN at slow_cold, 38 ns at fast_cold and 16 ns at tt, and the frequency stays within 1% of its final value from 142, 89 and 105 ns after EN. The lowest codes barely move the frequency (0.2 MHz from code 0 to 1 in the low range at fast_cold), because the supply branch takes back most of the base there. At the DC point with EN high the pairs' conductance is 4.22, 2.26, 4.90 and 7.27 times the rest of the tank's loss at tt, slow_hot, slow_cold and fast_cold, the least over all 32 settings (fixture/startup_b6.sp, the start-up bench's method on this fixture, `signoff sim fixture/pcg_fixture.toml startup_b6 --corner tt,slow_hot,slow_cold,fast_cold`), against 2.08 at slow_hot for the landed core with its PTAT IPAIR. The tuning bench's kicks, applied the same way to the fixture in a probe copy (the 400 uA common-mode step at 201 ns and the 400 ohm load at 228 ns, codes 0 and 15 in both ranges at four corners), gave common-mode decays of 7.7 to 26.5 ns and swing recoveries of 2.7 to 31.8 ns, the slowest at code 0 (the common mode at slow_cold and fast_cold, the swing at slow_hot in the low range). Ten of the sixteen common-mode decays and one swing recovery end later than three periods before the next kick or the end of the record, which the tuning bench reads as no figure, so its kick windows must grow for this core. Mismatch was not run on the fixture. The review of this cell (doc/design_review.rst, M1 to M7) found three serious faults, so it is not built. With the landed PTAT IREF the X current follows PTAT and code 3 moves -8.4% and +8.9% over temperature, so IREF must become temperature-flat at the port. At fast_cold with bcs resistors the supply branch takes back more than the base, so IBIAS reaches zero at the lowest codes, which shows that compensation by subtraction cannot hold over process. And EN rising again 30 ns after it fell finds the slow code node and KICK still discharged, and the swing holds near 10% for about 15 ns. The open direction for the supply row is the X stage on its own supply, held below VDD above about 1.1 V, which reached +-0.5% with an ideal source on the same fixture.

Attempt 9 (fixture/class_b7.sp with fixture/x_supply.sp) is a first cut of that direction. The DAC loses its supply branch (4.5 uA base), and the X stage takes its supply from a PMOS pass device whose gate is driven by a five-transistor error amplifier comparing half the rail with REFX, an ideal 0.55 V in this cut. The rail sits at 1.05, 1.08 and 1.09 V at 1.08, 1.2 and 1.32 V, in dropout at the low end. With the DAC on VDD, code 5 at tt moves -2.2% and +1.6% (587.4, 600.6 and 610.5 MHz), because IBIAS still rises about 7% from one supply to the next. With the DAC also on the rail (`dac_rail=1`) it moves -1.5% and +0.7% at tt, -1.7% and +1.0% at slow_cold and -2.3% and +0.9% at fast_cold (`signoff sim fixture/pcg_fixture.toml class_b7 --corner tt,slow_cold,fast_cold --at code=5 --at vdd=1.08,1.2,1.32 --at dac_rail=1 --at refx=0.55`). What is left comes from the dropout at 1.08 V and from the phases' swing, which follows VDD and drives M2. These figures came from an ideal REFX and were run before the reference below was added.

The reference was then drawn: an eighth of IREF through a mirror from VDD into 215 kohm of rppd, which sets the rail near 1.05 V at tt, 1.01 to 1.07 V at the slow corners and 0.92 to 0.99 V at fast_cold. Code 3 then moves -1.4% and +1.0% at tt, -0.9% and +1.1% at slow_cold and -1.1% and +0.9% at fast_cold over the supply, with no branch that can take IBIAS to zero (`signoff sim fixture/pcg_fixture.toml class_b7 --corner tt,slow_cold,fast_cold --at code=3 --at vdd=1.08,1.2,1.32`). The lower rail costs reach and power. Code 15 in the high range gives 640.7 MHz at slow_hot and 647.4 MHz at slow_cold, under the 650 MHz margin, and the code nearest 600 MHz at tt is code 4 at 602.3 MHz and 4.80 mW, 0.70 mW of it in the X stage (`--corner tt,slow_hot,slow_cold,fast_cold --at code=0,15 --at range_bit=0,1` and `--corner tt --at code=4,5`). The reference still rises about 3% from 1.08 to 1.32 V. With 240 kohm the rail sits at 1.16 V at tt and code 3 moves -2.5% and +1.5% (575.6, 590.5 and 599.6 MHz), while code 15 in the high range stays at 641.1 MHz at slow_hot, where the pass device leaves the rail at 1.01 V (`--at ref_kohm=228,240`). A 300 um pass device lifted that rail only to 1.05 V, and at slow_cold the same change left code 15 at 505.2 MHz with 40 uA of IBIAS, a state whose cause was not found (`--corner slow_hot,slow_cold --at code=15 --at ref_kohm=240 --at pass_width=300`). Its stability, start-up, kicks and the re-enable of M3 were not run, and the cell was not reviewed.

### Compensation through the reference

Attempt 10 (fixture/class_b8.sp) keeps attempt 8's X stage on VDD and mends the three serious faults of its review.

- The DAC (fixture/dac_tracking.sp) takes its supply compensation from the IREF node, ahead of the reference diode, rather than from IBIAS. The 70 kohm of rppd from VDD into an NMOS diode takes back about half of IREF at tt, so every leg, the base and IPAIR fall by the same fraction as VDD rises, and no code can reach zero (M2). Because the taken-back current is referenced to a threshold, it is smaller at ss and larger at ff, so the DAC gives more current where M1 is weaker. At codes 0 and 15 of the high range the running gyrator takes 10.3 and 67.6 uA of IBIAS at slow_cold and 6.6 and 45.6 uA at fast_cold (the 128 runs below).
- The slow code node DSUM_F has its own switch to VDD while EN is low, and KICK recharges through a stronger device with a wider LEVEL clamp (fixture/pair_level2.sp), so a re-enable finds the same state as a cold start (M3).
- Until ENG asserts, both X nodes wait at BIAS2 while M1's gates are held at VSS (fixture/gyrator_precharge.sp). X rising from VSS when ENG asserted lifted both M1 gates together and took the swing from 100% to 27% at slow_hot at code 15 (M4).
- IREF is a temperature-flat 20 uA (M1).

`signoff sim fixture/pcg_fixture.toml class_b8 --corner tt,slow_hot,slow_cold,fast_cold --at code=0,1,2,3,4,5,6,7,8,9,10,11,12,13,14,15 --at range_bit=0,1` (128 runs):

| corner | high range code 0, 3, 15 (MHz) | low range code 0, 15 (MHz) | overlap (MHz) | least swing (%) | least step (MHz) |
|---|---|---|---|---|---|
| tt | 541.7, 596.0, 739.8 | 510.6, 641.8 | 100.1 | 79.8 | 5.7 |
| slow_hot | 519.2, 565.3, 654.3 | 488.5, 582.9 | 63.7 | 76.4 | 3.4 |
| slow_cold | 518.0, 557.7, 667.4 | 487.2, 591.3 | 73.3 | 78.8 | 2.8 |
| fast_cold | 565.3, 600.6, 777.6 | 533.0, 657.3 | 92.0 | 80.8 | 2.7 |

The frequency rises with the code over all 16 codes in both ranges at every corner. At tt codes 2, 3 and 4 give 573.5, 596.0 and 617.0 MHz, and code 3 draws 4.38 mW, 0.53 mW of it in the X stage. Code 15 at fast_cold draws 13.4 mW against 19.1 mW for attempt 8. Code 3 moves by these amounts (`--corner tt,slow_hot,slow_cold,fast_cold --at code=3 --at vdd=1.08,1.2,1.32` and `--corner tt,slow_hot,fast_cold --at code=3 --at temp=-40,27,125`):

| corner | 1.08, 1.32 V against 1.2 V (%) | -40, 125 C against 27 C at the corner's supply (%) |
|---|---|---|
| tt | -0.8, -0.3 | -1.0, -0.1 |
| slow_hot | -1.2, +0.4 | -1.1, +0.2 (ss, 1.08 V) |
| slow_cold | -1.7, +0.7 | |
| fast_cold | +0.1, -1.4 | -1.1, +0.9 (ff, 1.32 V) |

The DC-point margin is 3.68, 2.21, 4.95 and 5.12 at tt, slow_hot, slow_cold and fast_cold, the least over all 32 settings (`signoff sim fixture/pcg_fixture.toml startup_b8 --corner tt,slow_hot,slow_cold,fast_cold`).

Time-domain probes of the same deck (outside the repository, pwl sources on EN, the code bits and RANGE, and the tuning bench's kicks) gave these figures:

- From EN the swing first reaches 90% at 8 ns at fast_cold, 20 ns at tt, 40 ns at slow_cold and 44 ns at slow_hot. At slow_hot at code 15 it dips to 80% when ENG asserts and stays above 90% from 60 ns. The frequency is within 1% from 108 ns at the latest (slow_cold, code 15).
- EN falling at 150 ns and rising again at 180 ns gives the same start as from cold at codes 0 and 15 at every corner. DSUM_F, KICK and LEVEL are back at VDD within 30 ns, and LEVEL kicks to 0.25 to 0.39 V.
- A step from code 0 to 15 keeps at least 0.573 V peak to peak (tt, high range), 0.578 V at slow_cold and 0.591 V at slow_hot, and the frequency settles within 0.5% 106 to 121 ns after the step (M5 is unchanged).
- A range step in either direction keeps at least 0.750 V peak to peak (slow_hot), the off switch's terminals stay above -0.097 V, and the frequency settles within 0.5% 65 to 90 ns after the step.
- The tuning bench's kicks at codes 0 and 15 in both ranges at four corners gave common-mode decays of 7.6 to 23.0 ns and swing recoveries of 2.6 to 31.7 ns. Six common-mode decays and one recovery end later than the present windows allow, so the tuning bench's amplitude kick moves to 236 ns and its records to 280 ns when this core is built.

The cells of this attempt were then built as a first cut and did not land: cir/pcg_pair.sp, cir/pcg_gyrator.sp and cir/pcg_dac.sp with the fixture's sizes (the DAC gains RANGE and loses IGYR), the benches on a flat IREF, and layout/pcg_core.py redrawn. They are kept on the branch class-b. On the same fixture the cells give the fixture's figures to 0.1 MHz (596.0 and 739.8 MHz at tt, 565.2 and 654.3 MHz at slow_hot, codes 3 and 15). The redrawn core is 101.4 by 186.9 um with 117.6 and 114.3 fF of wiring on PC and PC_B, and `signoff run signoff/pcg_core.toml` on the branch gives zero DRC errors, an LVS match and 76.6 to 80.0% swing in the core bench. The sign-off benches on the schematic core (signoff/pcg.toml with the core's children listed as schematic cells, a copy outside the repository) gave these results:

- The tuning bench meets the range, swing, start-up and amplitude-kick rows at the four corners: the high range reaches 667.7 MHz at slow_hot and 680.0 MHz at slow_cold, the low range starts at 541.8 MHz at fast_cold, the ranges overlap by 63.4 MHz at slow_hot, and the least swing is 76.8%. The common-mode kick took 26.4 and 29.0 ns at slow_hot and tt. At slow_cold and fast_cold it took 29.2 to 30.4 ns at code 0, which the amplitude kick at 236 ns left too little time to confirm, so kick_common gave no figure there. The amplitude kick is now at 244 ns, which was not rerun. At slow_cold restart_ns gave no figure, because the swing after the restart overshoots and then settles below 90% of the value read 90 ns after the first enable, which was itself still settling.
- The system bench at code 3 gives 604.6 MHz, 84.9% swing and 4.18 mW at tt with no bit errors. At slow_hot the swing settles 94 ns after EN and at slow_cold 86 ns after EN, against 75 ns, and at slow_cold the checker, released at 75 ns, counts 37 bit errors.
- The start-up margin is 3.79, 2.27, 5.13 and 5.32 at the four corners.
- The gyrator bench misses gyrator_stability, a row that the landed core meets: the enabled gyrator biased at mid-rail has a differential conductance of -6.9 to -47.7 uS and a common-mode conductance of -2.9 to -2,959 uS. A class-B gyrator has no operating point at mid-rail that resembles its running state, so this bench must be recast for it before the row can say anything about the running tank.

The settling is the level loop's. Every start overshoots the loop's final swing by 18 to 35%, because the swing grows while LEVEL winds down before ENG and the hold capacitor then slews LEVEL up at about 11 mV/ns. Probes of the fixture (outside the repository, codes 0 and 15 at four corners) tried three changes. A hold capacitor of 15 or 20 um instead of 30 um, twice or three times the detector's tail and pull-down currents, and a pull-down that waits for ENG each moved the settle within 5% to 26 to 89 ns, against 40 to 114 ns, but none brought every corner under 60 ns, and the faster loops raised the swing by up to 5 points. With a 15 um hold capacitor the pull-down that waits for ENG left the tank at 25 to 34% of VDD at the slow corners, where the weak kick never let the swing reach ENG's threshold, so a loop must never wait on ENG to wind the header on. A switch across the code low-pass's resistor until ENG asserts brought the frequency at code 15 within 1% 42 to 90 ns after EN, against 100 to 131 ns, but left the swing's overshoot. This cell therefore lands worse than the landed core on system_settle, phase_settle and restart at the slow corners and on gyrator_stability, and its review adds a serious fault (N1), so the landed core stays.

The topology review of this attempt is in doc/design_review.rst (N1 to N8). Its serious fault is the reach at slow_hot: typical resistors give 647.9 MHz and low-resistance resistors 634.4 MHz at code 15, and eight mismatch seeds reach as low as 639.1 MHz.

## SBL load

- The boost latch PMOS devices of sbl_buf and sbl_conv had their wells on VSS. Their sources sit on the phase, so the source junctions were forward-biased whenever the phase was high. The wells are now on the phase.
- With EN low both phases were held high, and every SBL stage then fought its own evaluation NMOS into VCC. The generator drew about 69 uA from VDD at power-up and VCC sank about 124 uA in this state, and when EN fell on the running generator VDD still drew 396 uA 40 to 50 ns later (tuning bench at tt, landed core). The rebuilt core holds both phases at VSS while disabled, so the load is unpowered.

## Benches and logic

- The system bench read 28 bit errors although the chains passed every bit. The adc_bridge had two thresholds, so a slow edge passed through x, and Icarus counted 0 to x to 1 as two clock edges. The bridge now has a single threshold at VDD/2.
- d_cosim maps the first node of each list to the most significant bit of the Verilog port. The first system deck listed the bits from the least significant end, so the reset and clock were exchanged.
- The tuning and drift decks lost every measure of the earlier records, because each transient makes a new plot and a measure lives in the plot that was current. The tuning bench now keeps its results in vectors made before the first transient and destroys each record after measuring it.
- A symmetric latch found metastable by the operating point stays there in a noiseless transient and draws crowbar current. bench/latches.inc gives every latch of the load a defined start.
- bench/latches.inc first held one node of every boost latch at VDD. While disabled the latches sit on phases clamped at VSS, so the held nodes drove both phases to about 0.8 V through the latch PMOS and its well, and at slow_cold three of ten mismatch samples of the phase bench found no operating point without ngspice's transient fallback, which drops the .ic. Only the low node of each latch is now held, at VSS, on the side that the fixed data gives. Every phase sample at slow_cold then converges by gmin stepping, and the settling time there fell from 60 to 68 ns (samples 1 and 2) to 38 to 42 ns. With no latch held at all, sample 1 gives the same 42 ns and 180.02 degrees, so the held start no longer moves the record.
- The core bench left DIN_A and DIN_B undriven. They reach only gates, so they floated to the trip point of the input inverters and the operating point at slow_cold needed the transient fallback. The bench now includes data.inc, and the swing at slow_cold stays at 100.65%.
- The data pattern failed at tt, slow_hot and slow_cold once pcg_bist had its routed delay. The system bench had run the logic with a 10 ps d_cosim delay, and the flow's SDC timed DIN against CLK falling at the registers' mean clock arrival with 0.10 ns outside, a deadline after the conversion buffer's window had closed. DIN_A was launched on CLK rising and had half a period, less pcg_clkbuf's delay, to reach chain A's conversion buffer before PC_B rose, and DIN_B likewise on CLK falling. The routed pcg_bist puts DIN 0.84 to 0.88 ns after CLK with the slow Liberty, 0.42 ns of it in the clock tree. With that delay `signoff sim signoff/pcg.toml system --corner tt,slow_hot,slow_cold,fast_cold` gave 23 bit errors (good_a 21, good_b 20) at tt and the slow corners and none at fast_cold, so each bit was taken one cycle late where the logic is slow and on time where it is fast. Each DIN register now runs on the edge on which its conversion buffer's phase rises, just after the window has closed, so DIN has a whole period less the clock buffer's and the tree's delay, and both latencies went from 3 to 4. The same command then gave no bit error at any corner, nor at the four crossings. Stepping the delay by 50 ps left 172 ps of margin for DIN_B at slow_hot and more everywhere else (doc/logic.md, DIN budget), and the SDC now times DIN at the block's pins against that window.
- ngspice's `let` reads `>` as an output redirect, so comparisons use `gt`. `meas` does not accept `v(pc,pc_b)`, so the difference is taken with `let`. Kit devices are subcircuits and need an X prefix.
- The drift bench read drift_temp as met at slow_hot and slow_cold, where the generator does not start. Its records measured the ring-down that follows the release of the clamps. Drift and phase records now give a figure only while the swing stays above 70% of VDD from 100 ns to the end of the record.
- The load check never printed p_vddd_uw and p_vcc_uw, because v(vddd) and v(vcc) were not saved and the power expressions failed.
- ngspice 45 dropped the unquoted `$PDK_ROOT` kit lines of cells.inc (one such line alone was read, several were not), so the kit paths are quoted.
- Every `meas` prints its result, and signoff takes each printed value as a figure, so the system bench's summary line was cut after its intermediate measures. Intermediate measures are now redirected to measures.log in the run folder. A failed measure still prints its failure in the log.
- On the extracted core the tuning run at fast_cold took 1,405 s of shared-core wall time here and passed signoff's 30-minute limit in CI, so every tuning row at fast_cold had no value. Magic writes each finger as its own device, 433 transistors in the core against 64 in the schematic. The benches now simulate the extracted netlist with parallel fingers merged (doc/layout.md, "The netlist that signoff/pcg.toml simulates"), and the same run took about 600 s with two runs at a time.
- At slow_cold one drift record, 1.32 V at -40 C, found no operating point on Magic's netlist ('timestep too small' at node iref after gmin and source stepping). The cause was not found. On the merged netlist the same deck converges and gives 1.71% over temperature and 1.95% over the supply (`signoff sim signoff/pcg.toml drift --corner slow_cold`).
- The system bench released its checker 60 ns after EN, and the swing settled after 62 ns at tt and 66 ns at slow_hot. The release is now 75 ns after EN and the record 15 ns longer, with the same 88 ns between release and reading. The deck's release time was left at 70 ns when the record was lengthened, so the checker still came out of reset 60 ns after EN while the documents and the system_settle row said 75. It is now 85 ns (75 ns after EN), 88 ns before the count is read at 173 ns.
- CI time: the whole `.ci/run` used 233 CPU minutes against the 200 that a 2-core machine allows, although ngspice was meant to run one thread a run. The ngspice here is built with OpenMP and runs two threads unless `num_threads` is set, and only the core configuration and the model bench set it, so every deck of signoff/pcg.toml ran two threads: a phase deck at tt took 46.7 s of user time for 23.8 s of wall time, against 33.1 s on one thread, with the same figures. The pcg, crossings and plots configurations now set `num_threads=1`, and the core bench's record was cut from 300 to 200 ns, since the core settles within 90 ns at every corner. The next whole run used 165.4 CPU minutes and gave the same figures in signoff/pcg.toml to every digit.
- CI time, again: the whole run of 6fff7e0 used 269 CPU minutes. The largest single cost that could go was the DAC-leg fault, which reran the model bench at every corner (about 52 CPU minutes) and moved its figure only 0.05% past the limit (freq_error_pct 2.054 at tt on a patched copy). The fault is now aimed at bench/dac.sp, which reads IBIAS at all 16 codes from operating points in about 2 CPU seconds a corner, and at its row dac_monotonic. The tuning records were cut from 230 to 200 ns (their 1% settle check held with about three times its margin at tt and slow_hot) and the phase records from 125 to 110 ns, with the phase window and the phase_settle row moved from 90 to 75 ns after EN (settle 46 to 60 ns over the four corners and ten samples). The whole run on a clean clone of ce7cc91 then used 178.4 CPU minutes (README, Simulation time).
- CI time, a third time: the whole run of 5b02777 used 203.8 CPU minutes for the benches that had taken 178.4. The model bench's code windows were cut from 26 to 20 ns, so its records run 444 ns instead of 540 ns. On an idle machine `signoff sim signoff/pcg.toml model --corner tt` then printed 548 CPU seconds for its ngspice runs against 663 s with 26 ns windows, and freq_error_pct 0.239 against 0.270. The other corners gave 0.274 (slow_hot), 0.136 (slow_cold) and 0.441 (fast_cold). Moving the tuning bench's windows and kicks 30 ns earlier was also tried and not kept: at slow_hot the swing of the two code-15 records still moved by 1.1% between 110 to 140 ns and 140 to 170 ns after the start, so their settle check failed. The whole run on a clean clone of dc093b2 then used 174.4 CPU minutes (README, Simulation time).
