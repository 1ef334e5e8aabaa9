# Design failures

Each entry is a failure met while designing, with its cause and the fix. Figures are from the schematic at tt unless the entry says otherwise.

## Generator

- The first integrated pcg_top latched with both phases near 0.13 V. The gyrator's M1 pair sinks its tail current from the phases, and the 8 um PMOS cross-coupled pair could not source it. The PMOS pair was widened (40 um, later 28 um once M1 shrank).
- With a 4 um NMOS pair the phases swung only 64% of VDD. In a 2N2P core without a tail source the swing is set by the current that the pair can switch, not by its small-signal gm. The NMOS pair is now 16 um and the swing is about 80%.
- The first gyrator gave a large-signal x of 0.10 at code 15 against 0.85. The X nodes' common mode sat near 0.55 V, so the M1 tail mirror was in triode at 60 to 75 mV. Wider, shorter PMOS loads (24 um, 0.3 um) lift the X common mode, and x at code 15 is now 0.40 (gyrator bench). M1 still compresses, because its drain follows the phase to VSS for part of every cycle, and range_high stays pending.
- Codes above about 12 never started. With the phases clamped at VDD and the full-code tail already on, M1 pulled both phases to about 0.27 V, which turns M2 off, lifts X and keeps M1 fully on, a stable DC state. A small NOR on PC and PC_B now pulls the tail mirror's gate low while both phases sit below an NMOS threshold. A first fix with a 40 ns RC on the tail gate also started, but left the frequency settling for more than 150 ns.
- At code 3 the generator reached only 586 MHz for 4.98 mW. The 40 um PMOS pair and the 100 um M1 devices added about 0.4 pF a phase, so the 600 MHz setting needed a large x. With a 28 um PMOS pair and 60 um M1 devices the code nearest 600 MHz (code 4) runs at 601 MHz.
- The generator does not start at slow_hot and slow_cold (ss, 1.08 V) in the last whole run. At slow_hot with code 4 the phases settle together at 0.39 V (probe at ss, 125 C), just above the start-up NOR's trip of 0.38 V, so the tail stays on. Two changes were tried by hand and not kept. A NOR that trips near 0.5 V with a 32 um NMOS pair started slow_hot, but its output integrated the crossings and held the tail bias off while the tank ran, and slow_cold still did not start. The start-up at the slow corners is open, and the next step is a NOR with a fast pull-down and a separate RC filter, together with more NMOS pair gain at ss.
- At tt and 125 C the 600 MHz setting swings only 62% of VDD (half the peak-to-peak of PC - PC_B over the last 5 ns of the drift record), below the 70% that the swing row asks for. The tuning bench reads the swing at the corner's own temperature only, so it did not show. The drift bench gives no temperature shift at tt until this is mended.
- The range switch's terminal divider was 21 kohm a leg, not the 200 kohm intended, because rppd is 260 ohm a square. It drew 29 uA and was not gated by EN. It is now rhigh at 200 kohm a leg with an NMOS footer on EN.
- A RANGE change from the low to the high range on the running generator leaves the off-switch terminals near VSS, and the divider needs about 1.5 us to lift them to mid-rail. Until then their coupled swing takes them down to -0.50 V (make range-step at tt), the junction forward bias that the mid-rail bias was meant to avoid. This is open.
- The range capacitors added 31% to the tank, and the gyrator spans only 9% within a range, so the ranges did not overlap at tt (low range code 15 at 541 MHz against high range code 0 at 566 MHz). The range capacitors were cut to 0.8 pF each, which adds 14%.

## SBL load

- The boost latch PMOS devices of sbl_buf and sbl_conv had their wells on VSS. Their sources sit on the phase, so the source junctions were forward-biased whenever the phase was high. The wells are now on the phase.
- With EN low both phases are held high, and every SBL stage then fights its own evaluation NMOS into VCC. The generator draws about 69 uA from VDD at power-up and VCC sinks about 124 uA in this state (transient at tt). When EN falls on the running generator, the swing is down to 1.7% of VDD 40 to 50 ns later, but VDD still draws 396 uA then (tuning bench at tt). This is open, and holding both phases low while disabled is the candidate fix.

## Benches and logic

- The system bench read 28 bit errors although the chains passed every bit. The adc_bridge had two thresholds, so a slow edge passed through x, and Icarus counted 0 to x to 1 as two clock edges. The bridge now has a single threshold at VDD/2.
- d_cosim maps the first node of each list to the most significant bit of the Verilog port. The first system deck listed the bits from the least significant end, so the reset and clock were exchanged.
- The tuning and drift decks lost every measure of the earlier records, because each transient makes a new plot and a measure lives in the plot that was current. The tuning bench now keeps its results in vectors made before the first transient and destroys each record after measuring it.
- A symmetric latch found metastable by the operating point stays there in a noiseless transient and draws crowbar current. bench/latches.inc gives every latch of the load a defined start.
- ngspice's `let` reads `>` as an output redirect, so comparisons use `gt`. `meas` does not accept `v(pc,pc_b)`, so the difference is taken with `let`. Kit devices are subcircuits and need an X prefix.
- The drift bench read drift_temp as met at slow_hot and slow_cold, where the generator does not start. Its records measured the ring-down that follows the release of the clamps. Drift and phase records now give a figure only while the swing stays above 70% of VDD from 100 ns to the end of the record.
- The load check never printed p_vddd_uw and p_vcc_uw, because v(vddd) and v(vcc) were not saved and the power expressions failed.
- ngspice 45 dropped the unquoted `$PDK_ROOT` kit lines of cells.inc (one such line alone was read, several were not), so the kit paths are quoted.
- Every `meas` prints its result, and signoff takes each printed value as a figure, so the system bench's summary line was cut after its intermediate measures. Intermediate measures are now redirected to measures.log in the run folder. A failed measure still prints its failure in the log.
