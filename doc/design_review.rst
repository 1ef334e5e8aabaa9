Design review
=============

The plan was reviewed before any design work, and every finding was serious enough to change the plan. A second reading of the plan and the specification added two cases (S1 and S2). Each row gives the failing case, the fix and the run that covers it. A state of "pending" means that the row's figure is printed but not met yet, or that the part is not built, and signoff/pending lists it.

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
     - The NMOS pair has a footer, and PMOS clamps hold both phases at VDD. PC is released two gate delays before PC_B.
     - Tuning bench: idd_disabled_ua from a transient, and startup_ns from the clamped state.
     - built, startup pending
   * - R2
     - A dead clock read as no errors, and a stuck chain fails only about half of the bits.
     - serious
     - The checker counts correct compares and has an asynchronous reset from the bench.
     - tests/cases/en_low.sed (must give 64) and tests/cases/stuck_din_b.sed (must give more than 0), run by ``make test``.
     - built
   * - R3
     - Both chains were launched and captured on CLK, so one chain could be a cycle off.
     - serious
     - DIN_A launches on CLK rising and DIN_B on CLK falling, and each chain has its own latency.
     - System bench: setup_a_ps and setup_b_ps.
     - built
   * - R4
     - The gyrator's current margin shrank at low codes, in the low range and cold.
     - serious
     - Code 15 is sized for deliverable current, and the model carries the compression.
     - Gyrator bench: i_need and i_deliver at codes 0 and 15 and at the 600 MHz code.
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
     - Model bench.
     - pending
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
     - The off terminals are held near mid-rail through kit resistors.
     - Tuning bench: switch_min_v.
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
