# Design failures

- The first integrated pcg_top latched with both phases near 0.13 V at tt. The gyrator's M1 pair sinks its tail current (about 3 mA at code 3) from the phases, and the 8 um PMOS cross-coupled pair could not source it, so the core never reached its oscillating bias. The PMOS pair was widened to 40 um each, and the generator now runs at 576 MHz with 64% swing (system bench, tt).
- The large-signal x of the first gyrator is about 0.10 at code 15 against 0.85 (gyrator bench, tt). Its M1 tail mirror sits in triode at 60 to 75 mV because the X nodes' common mode is too low, so M1 carries less than planned. A higher X common mode or a tail sized for 0.15 V is the next step.
- The range switch terminals sit at 0.11 V instead of mid-rail with RANGE=0, and the divider draws 2.9 uA with EN low. The rppd values were not checked against the kit, and the divider is not gated by EN.
- With 64% swing at the 600 MHz setting, 28 of the 64 compared bits fail (system bench, tt). The SBL load passed every bit at 560, 600 and 640 MHz when it was driven from 0.06 to 1.14 V sources, so the low swing is the first suspect.
- d_cosim maps the first node of each list to the most significant bit of the Verilog port. The first system deck listed the bits from the least significant end, so the reset and clock were exchanged and no data was sent.
- The first system deck compared bits with `>`, which ngspice's `let` reads as an output redirect. It now uses `gt`.
- ngspice's `meas` does not accept `v(pc,pc_b)` as a vector. The difference is now taken with `let` after each transient.
- Kit devices are subcircuits, so every instance of sg13_lv_nmos, sg13_lv_pmos, rppd and cap_cmim needs an X prefix.
