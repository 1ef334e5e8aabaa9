# Design failures

- The first integrated pcg_top did not oscillate at tt. Both phases settled near 0.13 V with EN high, so CLK stayed flat and the system bench read 64 bit errors. The cause is under investigation (the common-mode balance between the gyrator's M1 drains on the phases and the PMOS pair). Seen in the system bench at tt.
- The first system deck compared bits with `>`, which ngspice's `let` reads as an output redirect. It now uses `gt`.
- The first tuning deck measured `v(pc,pc_b)` in `meas`, which ngspice does not accept as a vector there. The difference is now taken with `let` after each transient.
