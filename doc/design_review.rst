Design review
=============

The plan was reviewed before any design work, and every finding was serious enough to change the plan. A second reading of the plan and the specification added two cases (S1 and S2). The first integrated circuit was then read as netlists and probed at single corners (V1 to V6), the revised plan was read again (W1 to W5), and the rebuilt core was reviewed as a topology before it was built, on a lumped fixture at the four corners and their crossings (C1 to C9). The landed, drawn core was then probed at single corners and the revised tuning plan read again (X1 to X6), and the range switch's terminal precharge was reviewed as a topology on the whole generator and on the cell alone before it was drawn (P1 to P4). The record of the class-B attempts was then checked against an ideal-drive bound on the lumped fixture (Y1 to Y4), and the revised class-B plan read against it (Z1 to Z5). The fourth class-B candidate (fixture/class_b2.sp) was then reviewed as a topology on the lumped fixture before any build, with the DAC, EN, code and range changes worked through it (B1 to B7). The fifth candidate (fixture/class_b3.sp, a level-regulated pull-up and a ranged DAC) was reviewed the same way, with time-domain probes of EN, code and range steps and shorts of the phases (L1 to L8). The eighth (fixture/class_b6.sp), which adds supply compensation and a code low-pass to the DAC, was reviewed the same way (M1 to M7). The tenth (fixture/class_b8.sp), which takes the compensation from IREF, resets the slow nodes on EN and precharges X, was reviewed the same way, with mismatch seeds, resistor corners, supply steps and short EN pulses (N1 to N8). A run of the system bench with the logic's routed delay found D1, and a range step at slow_cold found D2. Each row gives the failing case, the fix and the run that covers it. A state of "pending" means that the row's figure is printed but not met yet, or that the part is not built, and signoff/pending lists it.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 28 28 10

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - State
   * - R1
     - EN low held PC at VSS and PC_B at VDD across the 11 ohm coil.
     - serious
     - A PMOS header opens the PMOS pair, the NMOS pair's bias is pulled low, and NMOS clamps hold both phases at VSS (V6). PC is released two gate delays before PC_B.
     - Tuning bench: idd_disabled_ua from a transient, and startup_ns from the clamped state.
     - built, startup pending
   * - R2
     - A dead clock read as no errors, and a stuck chain fails only about half of the bits.
     - serious
     - The checker counts correct compares. Its reset comes from the bench, is asserted asynchronously and is released through a two-flop synchroniser on each chain's own clock edge.
     - tests/cases/en_low.sed (must give 64) and tests/cases/stuck_din_b.sed (must give more than 0), run by ``make test``, and the logic testbench's dead-clock and stuck-chain cases (row logic_bench).
     - built
   * - R3
     - Both chains were launched and captured on CLK, so one chain could be a cycle off.
     - serious
     - DIN_A launches on CLK falling and DIN_B on CLK rising, and each chain has its own latency.
     - System bench: setup_a_ps, setup_b_ps, din_a_delay_ps and din_b_delay_ps.
     - built
   * - R4
     - The gyrator's current margin shrank at low codes, in the low range and cold.
     - serious
     - Code 15 is sized for deliverable current, and the model carries the compression.
     - Gyrator bench: x and the in-phase loss g of a probe gyrator on the running tank at codes 0 and 15.
     - built
   * - R5
     - M1 lost drain headroom on the rail-to-rail phases.
     - serious
     - Large-signal x at code 15 is the sizing figure.
     - Gyrator bench: x_code15 at the operating amplitude, and range_high at every corner.
     - built, range_high pending
   * - R6
     - The model counted compression twice.
     - serious
     - La comes from the fundamental current alone.
     - Model bench (row model at every corner), which takes La and its loss from the fundamental current on the recorded phases and adds no current limit to the model.
     - built
   * - R7
     - Extracting the core cells as separate leaves dropped the routing between them.
     - serious
     - pcg_core is one drawn cell.
     - Extracted tuning and phase rows on pcg_core.
     - pending
   * - R8
     - A code search over both ranges broke the power row.
     - serious
     - The 600 MHz setting is RANGE=0 at the code nearest 600 MHz at tt, a constant in bench/setting.inc.
     - System bench: range_setting and code_setting next to power_mw.
     - built
   * - R9
     - The CI time was undercounted.
     - serious
     - Transients are sized in cycles, and settings share a deck through alterparam and reset.
     - README: CPU time of each bench at tt and of the whole run.
     - built
   * - R10
     - The off range switch swung below VSS.
     - serious
     - The off terminals are held near mid-rail through kit resistors, and precharged there through 10 kohm legs for about 45 ns after HOLD falls (X6).
     - ``make range-step`` (bench/range_step.sp on the schematic core, outside CI, since signoff voids a run whose probe names the schematic's net inside the extracted core): the lowest terminal voltage and the settle time after EN rises and after RANGE falls.
     - built
   * - R11
     - Two bands of 8% could not cover 560 to 640 MHz at every corner.
     - serious
     - Each range spans about 25%.
     - range_low, range_high and range_overlap at every corner.
     - pending
   * - S1
     - The checker counted until the end of a window timed by the bench, so a fast corner could fit more than 64 compares and hide wrong bits, or read a negative error count.
     - serious
     - Each chain's checker stops after exactly 32 compares and holds its count, so the two chains give 64 compares in all and one wrong bit gives one error.
     - BIST self-check in ``make test``: a clean run of 60 cycles must read exactly 32 a chain, and one inverted sample must read 31.
     - built
   * - S2
     - Start-up records of about 125 ns could never show a start-up slower than 125 ns, and took whatever swing was left at their end as final.
     - serious
     - Each tuning record runs 300 ns after EN, the final swing is taken over its last 30 ns, and a record whose swing still changes by more than 1% gives no swing or start-up figure.
     - Tuning bench: unsettled_records, held to 0 by the project's row startup_settled.
     - built
   * - V1
     - The core had no start-up gain at ss and 1.08 V: +0.24 mS at slow_hot and +0.03 mS at slow_cold at the DC point.
     - serious
     - The NMOS pair's gates are coupled through cap_cmim and biased from a replica on IPAIR (30 uA), and the gyrator carries no current at the DC point.
     - Start-up bench: margin_ratio over all 32 settings, held at 2 or more by the project row startup_margin.
     - built, met at every corner
   * - V2
     - The gyrator's tail dragged both phases to 0.39 V at slow_hot and held the tank in a second DC state.
     - serious
     - The M1 tail's gate is switched on by the swing detector only once the tank swings, so no gyrator current flows at the DC point.
     - Start-up bench at every code, and the tuning bench's start-up records.
     - built
   * - V3
     - The start-up NOR, its filter and the tail mirror oscillated in common mode.
     - serious
     - The NOR is gone. The detector senses PC - PC_B, so the common mode cannot trip it. The integrating capacitor is split about the load gates.
     - Gyrator bench: cm_conductance_us (project row gyrator_common_mode). Tuning records: the common-mode swing.
     - pending, the enabled gyrator alone is still negative in common mode
   * - V4
     - The drift bench gave figures from the ring-down of a dead oscillator.
     - serious
     - Drift and phase records give a figure only when their swing has settled above 70% of VDD.
     - tests/cases/drift, a case that holds EN low and must give no drift figure.
     - built
   * - V5
     - x at code 15 was 0.16 at slow_hot and 0.11 at slow_cold, with the M1 tail mirror in triode.
     - serious
     - M2 is coupled from the phases and biased from a replica, and X is lifted by 100 mV. M1's tail is still pinned near the phase trough (C2).
     - Gyrator bench: x_code15 at every corner, and range_high.
     - pending, see doc/failures.md
   * - V6
     - Disabling a running generator left it running, drawing hundreds of uA.
     - serious
     - EN low pulls every bias of the core and the DAC low, opens the PMOS header and clamps both phases to VSS.
     - Tuning bench: a record that disables the running generator, reads the supply current and enables it again.
     - built
   * - W1
     - The gyrator bench read x too high, because it drove ideal sinusoids at a fixed amplitude.
     - serious
     - A probe gyrator with its own DAC is driven by buffered copies of the running tank's phases.
     - Gyrator bench: x_agreement_pct, held at 10% or less by the project row gyrator_agreement.
     - built, missed at slow_cold where x is 0.03
   * - W2
     - With a PTAT reference, slow_cold could size code 15.
     - serious
     - IREF stays PTAT, and the README states the law. The M1 tail is limited by triode there, not by the reference.
     - range_high at slow_cold as well as slow_hot.
     - pending
   * - W3
     - The phase, drift and system windows assumed a fast settle.
     - serious
     - Each of those benches prints the time at which its record settled, and project rows hold it below the bench's window.
     - The settle rows of the phase, drift and system benches at every corner.
     - built
   * - W4
     - A forced start alone leaves a dead state.
     - serious
     - Start-up rests on the pairs' gain at the DC point. Only the staggered clamp release adds a kick.
     - Start-up bench, every code in both ranges at every corner.
     - built
   * - W5
     - The CI budget had no room for the model bench and its fault.
     - serious
     - Records are only as long as their settle checks need, and every ngspice run takes one thread.
     - README: CPU time of each bench and of the whole run (165.4 and 162.4 CPU minutes in the whole `.ci/run` of bd605f4 and of e15e03c, the model fault rerunning the model row at four corners).
     - built
   * - C1
     - Range coverage and overlap failed at every corner of the lumped fixture.
     - serious
     - None within this core (C2).
     - range_low, range_high and range_overlap at every corner.
     - pending
   * - C2
     - M1's drains sit on the rail-to-rail phases, so its tail is pinned near the trough and delivered 2.2 mA of 10.9 mA at tt and 0.5 of 8.5 mA at slow_cold.
     - serious
     - Three attempts are recorded in doc/failures.md. The kept M1 is 24 um, since a wider one steers the tail to the high phase.
     - Gyrator bench: x and g at codes 0 and 15.
     - pending
   * - C3
     - The gyrator enable, a 2 um switch in series with IBIAS, starved the DAC, so codes above about 3 did nothing at the slow corners.
     - serious
     - The switch is a transmission gate on the tail mirror's gate, and the diode stays on IBIAS.
     - Gyrator and tuning benches at every corner.
     - built
   * - C4
     - The swing was under 70% at hot corners with code 15.
     - serious
     - The PMOS pair is 56 um.
     - swing at every corner.
     - built
   * - C5
     - The start-up margin was 1.84 at slow_hot in the low range.
     - serious
     - The pair bias is 30 uA.
     - Start-up bench (project row startup_margin).
     - built
   * - C6
     - At ff with wcs passives and -40 C, code 15, the detector did not release when the swing collapsed, and the amplitude cycled until it settled at 129 ns.
     - minor
     - None. Start-up still meets the 200 ns limit there.
     - The crossings run.
     - open
   * - C7
     - With EN low and RANGE low the range terminals sat at VDD, and every enable lifted them to 2.3 V at tt and 2.6 V at fast_cold.
     - serious
     - The terminals are held at VSS whenever EN is low or RANGE is high, and the divider's top opens with them.
     - bench/range_step.sp (make range-step, outside CI, schematic core of this build): in the low range the terminals sit at 0.9 mV, reached within 50 ns of RANGE rising. While EN is low the same pull-downs hold them, but no bench records the terminals through a disable and enable.
     - built, the enable not recorded
   * - C8
     - The M2 tail dropped to 182 of 311 uA at slow_cold when its node reached 0.18 V.
     - minor
     - None. M2 still switches fully.
     - Gyrator bench at slow_cold.
     - open
   * - C9
     - A PMOS feed of one unit remained in the fixture with the feed set to zero.
     - minor
     - The product gyrator has no feed.
     - Not applicable.
     - closed
   * - X1
     - The M1 pair's drains follow the rail-to-rail phases, so its tail node sits at the trough (50 mV at tt code 12, 22 mV at slow_cold code 15) and the 128-unit tail delivers 2.54, 1.16 and 0.23 mA at tt, slow_hot and slow_cold. No tail pair reaches range_high at the slow corners.
     - serious
     - M1 with its sources on VSS, near class B, its gates coupled from X and biased from a replica. Three attempts of this family on the lumped fixture missed (doc/failures.md, Tuning range), so the landed core keeps its tail.
     - range_high and range_overlap at every corner, and x at code 15 on the lumped fixture (``make fixture``).
     - pending
   * - X2
     - In class B a replica on the DAC current moves only M1's quiescent point, so x changes by 1.0 to 2.4 times from code 0 to code 15 where the corners need about 6.
     - serious
     - The code sets the X swing through PMOS mirror loads on the DAC current. On the fixture the X swing did follow the code, and x went from about 0.03 at code 0 to 0.32 at code 15 at tt (doc/failures.md, Tuning range, first attempt).
     - The fixture's x at codes 0 and 15 in both ranges at the four corners, then the tuning bench's four edges.
     - pending, not built
   * - X3
     - With M1's gates driven directly from X, X bottoms out below M2's tail node, so M2's tail is pinned at the X trough where x must be largest.
     - serious
     - M2's sources on VSS and its gates coupled from the phases, M1's gates coupled from X. On the fixture a DC-coupled M2 on VSS formed a common-mode latch after a dip of the swing (second attempt).
     - x at code 15 at slow_hot and slow_cold on the fixture, then range_high there.
     - pending, not built
   * - X4
     - The widths, the pull-up and the 5 mW row form one fixed point. A fixed pair current cannot serve both tt and slow_cold, and a cross-coupled PMOS has only half the supply as gate drive at mid-rail.
     - serious
     - An amplitude loop on a PMOS header off the phases, with pull-up strength from gate drive. The fixture's first cut could not source the gyrator's mean current at tt code 15, and the swing collapsed and restarted (second attempt).
     - The system bench at tt: the 600 MHz setting within half a code step of 600 MHz and power_mw at most 5.
     - pending, not built
   * - X5
     - The stability rows are AC at the DC point, where a class-B M1 is nearly off and an amplitude loop is open.
     - serious
     - The tuning bench kicks the running generator after its measuring windows, at codes 0 and 15 in both ranges: 400 uA into each phase through 1 Mohm Norton sources, then a 400 ohm load across the tank for about 2 ns, which takes 15 to 35% off the swing.
     - Rows kick_common and kick_amplitude (at most 40 ns), and the case tests/cases/tuning/en_low.sed, which must print neither. A class-B core must pass the same rows.
     - built
   * - X6
     - On the extracted core the 600 MHz setting runs at 588.0 MHz at tt, and after RANGE falls or EN rises in the high range the switch terminals take 1.5 us to leave VSS and dip to -0.50 V meanwhile.
     - serious
     - The terminals are precharged: for about 45 ns after HOLD falls, 10 kohm legs tie each terminal to mid-rail, and the switch stays on for the first 20 ns and then opens over about 10 ns. The setting waits for the tuning range (setting_code).
     - ``make range-step`` at tt and slow_hot, and the same bench at the four corners (doc/failures.md).
     - built for the terminals, the setting pending
   * - P1
     - A pulse of HOLD shorter than the precharge's delays (RANGE high for 20 ns in the high range at tt) never fired PRE, because the RC sections discharged as slowly as they charged. The switch then opened on terminals at VSS, which dipped to -0.50 V and were still at 0.30 V 230 ns later.
     - serious
     - HOLD rising empties both RC sections at once through 1 um NMOS, so every fall of HOLD starts a full precharge.
     - ``make range-step``: the 20 ns RANGE pulse at 600 ns and the lowest terminal voltage after it.
     - built
   * - P2
     - Start-up slowed from 47.5 to 57.5 ns at slow_hot and from 57.5 to 70.5 ns at slow_cold, because the switch stayed on with its terminals at mid-rail for 34 to 48 ns after EN, where it is lossy.
     - minor
     - The switch's hold-on after HOLD falls is cut from about 20 to about 10 ns at tt.
     - startup_ns of the tuning bench at every corner.
     - built
   * - P3
     - The swing dips for about 30 ns after RANGE falls (slow_hot from 0.817 to 0.747 V, 69% of VDD).
     - minor
     - None beyond P2. The dip is transient and the frequency settles within 40 ns.
     - ``make range-step``.
     - open
   * - P4
     - The range step judged the off terminals' settling against its own last window, while they were still creeping towards mid-rail.
     - minor
     - The settle time is now judged against mid-rail within 10% of VDD.
     - ``make range-step``.
     - built
   * - Y1
     - The three class-B attempts drove M1 from X through a coupling capacitor biased near threshold and reached x of 0.11 to 0.14 at slow_cold, while an M1 of 100 um a side on VSS with an ideal quadrature gate drive reaches 647 MHz at a 1.0 V gate peak there. The attempts were limited by their drive, not by M1.
     - serious
     - X becomes a current-defined ramp from the PMOS mirror loads and M2, peaking as its phase crosses mid-rail. The closing analysis of the class-B attempts is corrected.
     - fixture/bound.sp at the four corners, and fixture/class_b.sp and fixture/class_b2.sp, four attempts of the ramp drive (doc/failures.md, The bound of an M1 on VSS and The ramp drive on the lumped fixture); range_high and range_overlap on the extracted core.
     - bound recorded; the fourth drive reaches the slow corners on the fixture but misses the tt power; range_high pending
   * - Y2
     - With the drive mended, the landed 56 um PMOS pair cannot supply M1's mean current at mid-rail, and the swing falls to 65% at slow_cold.
     - serious
     - A pull-up sized with M1 on the fixture. Tried: 28 and 56 um more PMOS on VDD, and 56 um on a mirror of the load bias that grows with the code.
     - fixture/class_b.sp, attempt 3: 693.5 MHz at 79.1% swing at slow_hot with 56 um more on VDD, but 8.5 to 9.3 mW at tt above 630 MHz; fixture/class_b2.sp, attempt 4: 76.5% at slow_hot with 36 um more on VDD, which drives tt to 104% swing and 5.76 mW; the swing row on the extracted core.
     - pending
   * - Y3
     - With M1 and M2 on VSS, a collapse of the swing lifts both X nodes, M1 holds both phases at VSS and M2 loses its drive, a stable state.
     - serious
     - The swing detector gates the X loads, and M2 is a differential pair on one foot of more than twice the load current, so a collapse drains both X nodes while the foot is saturated.
     - fixture/class_b.sp: the latch came back at slow_hot with the mirror pull-up (a relaxation with a 30 ns collapse), at fast_cold and at tt with 5 to 15 uA of bias. fixture/class_b2.sp couples M1's gates from X through cap_cmim with a restored floor and clamps X's common mode, and runs at every corner at 8 and 65 uA, with one self-recovering collapse during start-up at the slow corners. The kick rows and the restart row, once a class-B core is built.
     - open, not built
   * - Y4
     - The whole run of the landed sources used 269 CPU minutes, against 200.
     - serious
     - The DAC-leg fault is aimed at a short DAC bench instead of the model bench, and the kicks share the tuning bench's records.
     - The README's time of the whole run on a clean clone: 178.4 CPU minutes for ce7cc91.
     - built
   * - Z1
     - A real X is not the bound's clipped sine. At the same peak a triangle gives 2.2 to 3.9% less, so a ratio to the bound would accept a core that misses 650 MHz.
     - serious
     - The fixture's acceptance is the range margin itself: high range code 15 at least 650 MHz at 75% swing at both slow corners.
     - fixture/class_b.sp prints the frequency, X's top and bottom and the time of M1A's gate peak after PC's falling crossing.
     - met on the fixture by attempt 8 (653.5 and 662.0 MHz at slow_hot and slow_cold, fixture/class_b6.sp), not built
   * - Z2
     - A PTAT X current moved a ramp drive by +11.5% and -5.2% about 27 C at a fixed code.
     - serious
     - The X current must be temperature-flat or lean against M1's threshold, with its law stated in the datasheet.
     - The drift rows, and the fixture at -40, 27 and 125 C at the 600 MHz code.
     - addressed on the fixture by attempt 8 (a temperature-flat reference), not built
   * - Z3
     - The power budget left out the drive, 0.5 to 0.75 mW at tt.
     - serious
     - The X stage has its own supply source on the fixture, and the 600 MHz setting's total includes it.
     - fixture/class_b.sp and class_b2.sp, x_stage_mw: 0.47 to 0.54 mW at the tt points nearest 600 MHz, 0.4 to 2.0 mW over the attempts. The power row at tt, once built.
     - measured, not built
   * - Z4
     - The DAC-leg fault reran the model bench at every corner, about 52 CPU minutes.
     - serious
     - The fault is aimed at the DAC bench, whose row dac_monotonic holds the least step of IBIAS from one code to the next.
     - signoff/pcg.toml, the fault on tests/faults/dac_leg_weights.patch, and the README's CPU time.
     - built
   * - Z5
     - The widths of M1 and the pull-up rested on the bound, which pays nothing for the drive.
     - serious
     - The fixed point is iterated on the fixture with the real X stage at tt and both slow corners together.
     - fixture/class_b.sp and class_b2.sp, attempts 2 to 4: no state met the slow corners and the tt power together (doc/failures.md).
     - met on the fixture by attempt 8 (fixture/class_b6.sp), not built
   * - B1
     - The 36 um extra PMOS pair sits on VDD with no header, so the 2 um clamps cannot hold the phases at VSS. With EN low the tank keeps ringing at 0.12 to 1.07 V peak to peak and draws 0.8 to 2.3 mA, and the phases sit at 0.40 to 0.65 V when EN rises, so the start direction is not fixed.
     - serious
     - The extra pull-up goes behind the pair's header or one of its own, and the swing is read again with the header's drop. Without the pair slow_cold swings only 63.5%.
     - The tuning bench's disabled currents and restart, and the fixture's EN toggle, once rebuilt.
     - addressed on the fixture (attempts 5 and 8 put the whole pull-up behind one header), not built
   * - B2
     - The 600 MHz point at tt costs about 5.85 mW on the fixture (594.6 MHz at 5.58 mW, 615.4 MHz at 6.63 mW), and 6.13 mW at code 2 of the landed DAC, before the SBL load's own loss.
     - serious
     - None within this topology while the pull-up is sized for slow_hot. A pull-up that follows the amplitude is the open direction.
     - The power row at tt, once built.
     - addressed on the fixture (attempt 8: 4.42 mW at 593.5 MHz), not built
   * - B3
     - The X stage's current follows the DAC's PTAT slope. At code 2 at tt the frequency moves -6.4% at -40 C and +5.0% at 125 C, against 6%, while a temperature-flat bias moves the same point -1.1% and -0.4%.
     - serious
     - The loads and M2's feet take a temperature-flat current, and PTAT stays with the pairs.
     - The drift rows, and the fixture with the real DAC at three temperatures.
     - addressed on the fixture (attempts 5 and 8: a temperature-flat reference, code 3 within 1.7% over temperature), not built
   * - B4
     - In the low range at slow_hot, code 15 (76.2 uA) swings 68.9%, below the 70% row.
     - serious
     - Limit the top code's current when hot, since the high range needs only about 53 uA there, or add pull-up that tt can afford.
     - The swing row at every corner.
     - addressed on the fixture (attempt 8 halves the code step in the low range, least swing 75.8%), not built
   * - B5
     - With the landed DAC a code moves the frequency about 35 MHz (6%) at tt, and the high range spans 531 to 784 MHz at tt over the DAC's current span, where a locking loop needs steps of a few MHz.
     - serious
     - A base current with small binary legs on top, with the base tracking process so that each range covers every corner.
     - The tuning bench's four edges and a monotonic code sweep, once built.
     - open, not built
   * - B6
     - Start-up to 90% takes 72 to 88 ns at the slow corners at the top currents, with a collapse of 10 to 16 ns each time, and a restart 90 ns at slow_cold, against the plan's 50 ns budget (the 200 ns row holds).
     - minor
     - Engage the X stage before the pair reaches full swing, or ramp its current.
     - startup_ns and restart_ns of the tuning bench.
     - open, not built
   * - B7
     - The X capacitor is drawn 1 by 1 um, below the kit's least cap_cmim side of 1.14 um, and the two M1 coupling capacitors take about 3,200 um², about three times both range capacitors.
     - minor
     - Draw the X capacitor at 1.14 um or more, and try a smaller coupling capacitor.
     - DRC of the redrawn core.
     - open, not built
   * - L1
     - A step from code 0 to 15 on the running generator collapses the swing to 0.023 V at slow_cold and 0.010 V at slow_hot (both X nodes near 0.9 V, both M1 on), with a second collapse at slow_hot and settling about 80 ns after the step. A step from 0 to 8 at slow_hot also collapses, and a step from 7 to 8 does not.
     - serious
     - The code current passes a 60 kohm and 0.2 pF low-pass in the DAC (fixture/class_b6.sp), which keeps at least 0.57 V peak to peak through the same step at both slow corners. 20 and 40 kohm, and a wider X common-mode clamp, did not remove the collapse.
     - Probes of fixture/class_b6.sp with a pwl on the code bits (doc/failures.md, Supply compensation in the DAC). A code-step row, once built.
     - addressed on the fixture, not built
   * - L2
     - From EN at code 15 at slow_cold the swing reaches 1.14 V peak to peak at 50 ns, then falls to 0.10 V at 68 ns and recovers at 72 ns, so full swing comes about 62 ns after EN.
     - moderate
     - The slow code current also delays the X stage at EN, and with it the swing at code 15 stays above 90% from 36 ns after EN at slow_cold with no collapse.
     - Probes of fixture/class_b6.sp from EN; startup_ns and restart_ns of the tuning bench, once built.
     - addressed on the fixture, not built
   * - L3
     - The enable kick dies. At slow_hot in the low range at code 0 the swing falls from 0.51 V at 10.3 ns to 0.001 V at 16.7 ns while LEVEL slews down, and full swing comes at 48 ns. The pairs have no net gain right after EN.
     - moderate
     - None yet. The start still reaches 90% within 42 ns at every probed setting, against 200 ns, and on attempt 8 the pairs' conductance at the DC point is at least 2.26 times the rest of the tank's loss over all 32 settings at slow_hot (4.22 to 7.27 elsewhere) with the flat IPAIR.
     - fixture/startup_b6.sp at four corners; the start-up bench's margin and startup_ns, once built.
     - open, the kick itself
   * - L4
     - With a cascode under the DAC's code legs, code 15 in the high range reaches only 646.6 MHz at slow_cold and 649.2 MHz at slow_hot, because the legs lose their headroom (50.9 uA at slow_cold against 74 uA intended).
     - moderate
     - The cascode was removed. Without it code 15 gives 63.7 uA and 665.5 MHz at slow_cold, and attempt 8 gives 662.0 and 653.5 MHz at the slow corners.
     - fixture/class_b6.sp over all 16 codes at four corners.
     - met on the fixture, not built
   * - L5
     - The swing at slow_hot is 74.8% at code 0 in the high range and 72.3% and 72.8% at codes 0 and 1 in the low range. The level loop settles between 72 and 85% depending on the corner.
     - moderate
     - REF's lower leg is partly rppd, so REF rises about 3% when hot, and the divider is set to 0.64 of VDD. The least swing is 75.8% over every code, range and corner, and code 3 at tt draws 4.42 mW.
     - fixture/class_b6.sp over all 16 codes at four corners.
     - met on the fixture, not built
   * - L6
     - Each range spans far more than 8% (539 to 745 MHz at tt in the high range), the steps near 600 MHz are about 24 MHz (4%), and the lowest codes barely move the frequency (0.5 MHz from code 0 to 1 at slow_cold).
     - moderate
     - None within four bits. The class-B gyrator's strength spreads about 2.5 times between fast_cold and slow_hot, so a DAC that reaches 650 MHz at slow_hot sweeps far past the range elsewhere. The steps at tt stay within the 600 MHz setting's half-step rule, and attempt 8's least step is 0.2 MHz at fast_cold.
     - fixture/class_b6.sp over all 16 codes; the system bench's setting, once built.
     - open
   * - L7
     - The supply moves code 3 by -2.89% and +2.76% at fast_cold and -2.66% and +2.46% at tt, within 0.1 to 0.3% of the 3% row.
     - minor
     - The DAC takes back a current that grows with VDD. Attempt 8 moves code 3 by at most 1.9% (slow_cold) over the supply and 1.7% over temperature.
     - fixture/class_b6.sp at code 3 at 1.08, 1.2 and 1.32 V and at -40, 27 and 125 C; the drift rows, once built.
     - met on the fixture, not built
   * - L8
     - The X capacitor is 1 by 1 um, below the kit's 1.14 um least cap_cmim side.
     - minor
     - 1.2 um in attempt 8.
     - DRC of the redrawn core.
     - open, not built
   * - M1
     - With the landed PTAT IREF the 600 MHz setting moves -8.4% at -40 C and +8.9% at 125 C at tt (543.9, 593.5 and 646.6 MHz), because the DAC mirrors IREF straight into the base and the code legs. With a flat IREF it moves -1.5% and +0.4%.
     - serious
     - IREF becomes temperature-flat at the IP's port, which the datasheet must state, since the X current must not follow PTAT. The pairs' DC-point margin with a flat IPAIR is 2.26 at slow_hot (fixture/startup_b6.sp). Deriving a flat current inside the DAC from a PTAT IREF is the alternative. Attempt 10 (fixture/class_b8.sp) runs on a flat 20 uA IREF and moves code 3 by -1.0% and -0.1% at tt and at most 1.1% at ss and ff over temperature.
     - The drift rows, and fixture/class_b6.sp at -40, 27 and 125 C with ptat=0 and 1. fixture/class_b8.sp at -40, 27 and 125 C.
     - met on the fixture, not built
   * - M2
     - The supply branch takes back more than the base at fast_cold, so IBIAS is 0.003, 0.023 and 0.37 uA at codes 0, 1 and 2 in the low range with a PTAT IREF, and code 2 runs below code 1 (529.67 against 529.77 MHz). With a flat IREF code 0 leaves 1.66 uA, and code 0 to 1 moves 0.14 MHz.
     - serious
     - The compensation by subtraction follows rppd's process spread and the diode's threshold, so it cannot be both large enough at tt and small enough at fast_cold with bcs resistors. The X stage on its own supply, held below VDD above about 1.1 V, reached +-0.5% on the fixture with an ideal source (doc/failures.md), and is the open direction. Attempt 9 (fixture/class_b7.sp) draws it with a real reference and holds code 3 within 1.4% over the supply at tt, slow_cold and fast_cold, but its rail costs reach (641 MHz at slow_hot at code 15), and it has not been reviewed. A smaller step is to scale the taken-back current with the base. Attempt 10 takes the compensation from the IREF node ahead of the reference diode, so every leg falls by the same fraction and no code can reach zero (IBIAS at code 0 is 6.6 uA at fast_cold). Code 3 moves by at most 1.7% over the supply.
     - fixture/class_b6.sp at fast_cold over codes 0 to 2 with ptat=0 and 1. fixture/class_b8.sp at code 3 at 1.08, 1.2 and 1.32 V.
     - met on the fixture, not built
   * - M3
     - EN rising again 30 ns after it fell starts from the wrong state. The slew node DSUM_F is 0.83 V at slow_cold against 1.08 V from a cold start, and KICK is 0.90 to 0.97 V, so LEVEL kicks only to 0.37 V. The swing overshoots to 104%, both phases then fall (PC mean 0.055 V), the swing holds near 10% for about 15 ns, and full swing returns 74 ns after EN against 40 ns from a cold start.
     - serious
     - Reset DSUM_F to VDD with its own EN switch rather than through the slew resistor, and recharge KICK with a stronger device, with LEVEL's own clamp holding it at VDD. Attempt 10 does both, and EN rising 30 ns after it fell gives the same start as from cold at codes 0 and 15 at every corner. Lows of 2 to 8 ns still fail (N3).
     - A re-enable probe of fixture/class_b6.sp; restart_ns of the tuning bench, once built. A re-enable probe of fixture/class_b8.sp.
     - met on the fixture for a 30 ns low, not built
   * - M4
     - A cold start dips after first reaching 90%. At slow_hot the swing reaches 94%, then the common mode falls to 0.19 V and the swing dips to 47.8% when ENG asserts, and stays above 90% only from about 68 ns. The frequency needs 105 ns at tt and 137 ns at slow_cold to settle within 1%.
     - moderate
     - Engage the X stage later in the start or ramp it more slowly, and size the tuning bench's settle windows for this core. Attempt 10 precharges both X nodes to BIAS2 until ENG asserts. The dip at slow_hot at code 15 is now to 80%, and the swing stays above 90% from 60 ns after EN. The swing still overshoots the level loop by 18 to 35% on every start, and settles within 5% only 40 to 114 ns after EN (doc/failures.md, Compensation through the reference).
     - startup_ns and the settle check of the tuning bench, once built. An EN probe of fixture/class_b8.sp.
     - open, not built
   * - M5
     - A step from code 0 to 15 still dips the swing to 55.1% at slow_hot and 54.9% at slow_cold in the high range (64.8% at slow_hot in the low range), with ENG high throughout, and settles within 1% in 94 to 112 ns.
     - moderate
     - Size the code low-pass against the level loop's bandwidth, or step the code one bit at a time in the locking loop. Unchanged in attempt 10 (47.9% at tt, 53.5% at slow_cold, 54.8% at slow_hot), see N8.
     - A code-step probe of fixture/class_b6.sp; a code-step row, once built.
     - open, not built
   * - M6
     - The tuning law is uneven. The step near 600 MHz at tt is 27 MHz (593.35 and 619.39 MHz at codes 3 and 4), steps reach 37 MHz at fast_cold, code 15 at fast_cold runs at 851 MHz and 19.1 mW, and code 3's 4.42 mW leaves 0.08 mW to the fixture's 4.5 mW while code 4 costs 5.74 mW. slow_hot reaches 653.5 MHz at code 15 with LEVEL at 0.149 V, close to its end.
     - minor
     - As L6. A DAC whose current tracks the gyrator's strength over process is the direction.
     - fixture/class_b6.sp over all 16 codes.
     - open, not built
   * - M7
     - At slow_hot in the low range at code 0 the swing dips to 60% for one 5 ns window when VDD falls back by 0.1 V.
     - minor
     - None yet. The level loop's response to a supply step is to be sized with the kick rows.
     - A supply-step probe of fixture/class_b6.sp.
     - open, not built
   * - N1
     - The high range at code 15 at slow_hot has 4 to 5 MHz of margin over 650 MHz, and resistor spread, mismatch and IREF tolerance each exceed it. With ss transistors at 1.08 V and 125 C, typical resistors give 647.9 MHz and low-resistance resistors 634.4 MHz, below the specification's 640 MHz. IREF 5% low gives 649.6 MHz. Eight mismatch seeds give a mean of 652.0 MHz and a least of 639.1 MHz at slow_hot, and a least of 640.3 MHz at slow_cold. The M1 gate restore resistor (rhigh) is worth about 16 MHz of the resistor spread and the compensation resistor about 7 MHz.
     - serious
     - Raise the nominal reach at slow_hot to about 675 MHz (650 MHz plus three standard deviations), let the restore follow the replica's floor (rppd or a defined current) rather than a bare rhigh, and add typical and low-resistance resistors at slow_hot to the acceptance.
     - fixture/class_b8.sp at slow_hot with res_typ and res_bcs, IREF at 19 uA, and eight mismatch seeds.
     - open, not built
   * - N2
     - A supply ramp from 1.32 to 1.08 V in 10 ns leaves LEVEL at 0.69 to 0.73 V, since it is held against VSS and slews at 5 to 6 mV/ns. In the low range at code 0 the swing falls to 14.5% at slow_cold, 19.3% at slow_hot and 26.2% at fast_cold and stays below 70% for 34 to 45 ns. It recovers with an overshoot to about 90%.
     - moderate
     - Let LEVEL follow VDD while running, for example through a capacitor to VDD larger than the kick capacitor.
     - A supply-step probe of fixture/class_b8.sp.
     - open, not built
   * - N3
     - EN low for 3 or 8 ns at code 15 returns with the tank still ringing, so ENG asserts at once while the kick is partial (KICK at 0.87 V) and IBIAS rebuilds through DSUM_F. When IBIAS arrives M1's loss collapses the swing to 0.6 to 4% at tt and slow_cold for a few ns, with both X nodes and both M1 gates near 0.8 V and both phases near VSS (the Y3 state). The swing holds above 75% from about 87 ns. Lows of 15 and 100 ns do not collapse.
     - moderate
     - A least low time of EN inside the IP (a pulse stretcher that keeps the clamps on for at least 15 ns), or ENG held off for a fixed time after EN rises. EN lows of 2, 8 and 15 ns become rows.
     - An EN-pulse probe of fixture/class_b8.sp.
     - open, not built
   * - N4
     - The frequency at code 15 needs 117 ns at tt, 103 ns at slow_hot, 142.5 ns at slow_cold and 103 ns at fast_cold from EN to come within 1% of its value at 1 us, and 97 to 119 ns after a step from code 0 to 15. At slow_cold the fixture's 200 ns reading (667.4 MHz) is 0.7% under the settled 672.0 MHz.
     - moderate
     - Shorten the code low-pass at the start (a bypass of its resistor until ENG asserts brought the code-15 settle to 42 to 90 ns in a probe) and speed up the level loop, or budget about 150 ns a setting in the benches and in the locking loop.
     - An EN probe of fixture/class_b8.sp read against 1 us records.
     - open, not built
   * - N5
     - The plan still gives IREF as PTAT. With ptat=1 code 3 moves -8.3% and +8.2% over temperature at tt. The compensation takes 42% (ss, 1.08 V) to 73% (ff, 1.32 V, -40 C) of IREF, so an IREF error reaches IBIAS 1.7 to 3.6 times larger (IREF 5% low gives IBIAS 6.8% low at slow_hot). IPAIR now also follows the flat current.
     - moderate
     - State a temperature-flat IREF with a tolerance at the port, and take back a smaller share of it.
     - fixture/class_b8.sp with ptat=1 and with IREF at 19 uA.
     - open, not built
   * - N6
     - The compensation mirror XNCM is 50 mV out of saturation at ff with low-resistance resistors at 125 C and 1.32 V. No current reaches zero there (IBIAS at code 0 6.56 uA, IPAIR 17.2 uA against 30 uA nominal), and no target was shown to move.
     - minor
     - Lengthen or cascode XNCM when the share taken back is reduced (N5).
     - An operating point of fixture/class_b8.sp at ff, 125 C, 1.32 V.
     - open, not built
   * - N7
     - The staggered clamp release leaves at most 9 mV of differential in the first 3 ns, and at the slow corners the phases sit together near 0.55 V for 31 to 37 ns before the difference reaches 50 mV. The sign of the start changed between two identical enables in one run at slow_cold.
     - minor
     - A defined differential kick, for example releasing PC_B a few ns after PC has risen.
     - An EN probe of fixture/class_b8.sp with two enables.
     - open, not built
   * - N8
     - The least swing at slow_hot is 76.4%, and one of eight mismatch seeds gives 74.99% in the high range at code 15. A step from code 0 to 15 drops the swing to 47.9% at tt, 53.5% at slow_cold and 54.8% at slow_hot for about 30 ns, and a step from 0 to 7 to 69%.
     - minor
     - As M5, and more pull-up margin with N1.
     - fixture/class_b8.sp with mismatch seeds; a code-step probe.
     - open, not built
   * - D1
     - With pcg_bist's routed delay, DIN missed the conversion windows and 23 bits failed at tt and the slow corners.
     - serious
     - Each DIN launches as its phase rises, with one more edge of latency.
     - System bench with the routed delay.
     - built
   * - D2
     - At slow_cold the frequency settles more slowly after RANGE falls, so the documented 30 ns holds at tt only.
     - minor
     - The README and datasheet limit the claim to tt.
     - The range-step bench, not rerun for this row.
     - documented
