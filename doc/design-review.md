# Design review findings and their coverage

| finding | failing case | fix | covered by | state |
|---|---|---|---|---|
| R1 | EN low held VDD across the 11 ohm coil | footer opens the NMOS pair and PMOS clamps hold both phases at VDD, PC released before PC_B | tuning bench: idd_disabled_ua and startup_ns from the clamped state | bench built, figures pending |
| R2 | a dead clock read as no errors | the checker counts correct compares, asynchronous reset from the bench | tests/cases/en_low.sed (expects 64) and tests/cases/stuck_din_b.sed (expects more than 0), run by `make test` | cases built |
| R3 | both chains launched and captured on CLK | DIN_A on CLK rising, DIN_B on CLK falling, own latency each | system bench: setup_a_ps and setup_b_ps | bench built |
| R4 | current margin shrank at low codes and cold | code 15 sized for deliverable current, compression carried by the model | gyrator bench: i_need and i_deliver at codes 0, 15 and the 600 MHz code | bench built |
| R5 | M1 lost drain headroom on rail-to-rail phases | large-signal x at code 15 is the sizing figure | gyrator bench: x_code15 at the operating amplitude | bench built |
| R6 | the model counted compression twice | La from the fundamental current alone | model bench | not built, pending |
| R7 | leaf extraction dropped the routing between core cells | pcg_core is one drawn cell | extracted tuning and phase rows on pcg_core | not built, pending |
| R8 | a code search over both ranges broke the power row | the 600 MHz setting is RANGE=0 at a fixed code | system bench: range_setting and code_setting | bench built |
| R9 | the CI time was undercounted | transients sized in cycles, alterparam and reset | README: CPU time of each bench at tt | recorded in README |
| R10 | the off range switch swung below VSS | terminals held near mid-rail through rppd | tuning bench: switch_min_v | bench built |
| R11 | two bands of 8% could not cover the union | each range spans about 25% | range_low, range_high and range_overlap at every corner | pending with the corners |
