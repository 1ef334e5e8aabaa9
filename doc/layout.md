# Layout of pcg_core

pcg_core is drawn by layout/pcg_core.py from the kit's PCells (library SG13_dev) and from the subcircuits in cir/pcg_core.sp, cir/pcg_pair.sp, cir/pcg_gyrator.sp, cir/pcg_detect.sp and cir/pcg_range.sp. Every size and every net of the layout is read from those files, so a size change in cir/ reaches the GDS with `make layout`, which writes build/layout/pcg_core.gds. The picture doc/pcg_core_layout.png is made from that GDS by layout/picture.py (`make picture`). The coil and the 5 pF SBL load are not drawn.

## Floorplan

The tank's axis is x = 0, with PC on the left and PC_B on the right. The blocks are stacked from the bottom:

| block | y (um) | contents |
|---|---|---|
| pcg_gyrator | 0 to 80 | four tail mirror rows, a row of enable and bias NMOS, the M2 pair, the M1 pair, two rows of PMOS loads and a row of small PMOS in one well, C1A and C1B and above them C2A and C2B over the mirrors, R2A and R2B beside the mirrors and RR on the right |
| pcg_detect | 80 to 109 | the sensing pair with the output NMOS, the three PMOS, and C1 centred on the axis above them |
| pcg_pair | 109 to 142 | the replica and the enable delay's NMOS, the NMOS pair with the clamps at its ends, the PMOS pair, the header with the delay's PMOS, C2 and C1 over the rows, and R2 and R1 on either side |
| pcg_range | 142 to 197 | the hold logic's NMOS, the switch halves between the pull-downs N3 and N4, the PMOS row, the precharge's NMOS and PMOS rows, C1 and C2 above them, the four rhigh legs along both sides, the precharge legs R5 to R8 beside the logic under C1 and C2, and the delay's C3, C4, R9 and R10 beside the range rows |

The gyrator's load resistors RA and RB (rppd, 0.5 by 192 um) run up both outer edges of the whole core, and they set its height. The schematic gives them no bends (b=0), so they are drawn straight. Each X end is at the bottom, next to the gyrator, and each XG end comes back down a Metal3 column of its own beside the resistor.

Matching is handled as follows:

- The NMOS and PMOS pairs of pcg_pair and the gyrator's M1 and M2 pairs are rows A B B A of half devices, with a dummy at each end. The gyrator's PMOS loads are two rows of quarter devices, A B B A over B A A B, also with dummies.
- The tail mirrors are interdigitated. Each of the four rows holds T1 T2 T1 on the left and the mirror image on the right, where a T1 slice is 8 fingers of MT1 and a T2 slice is 5 fingers of MT2. The centres hold MK, MB, MG and MR1 from the bottom, so the two diodes sit in the middle rows.
- The capacitors of every matched pair (C1 and C2 of pcg_pair, C1A and C1B and C2A and C2B of the gyrator, C1 and C2 of pcg_range) are mirror images about the axis. So are the resistors that bias them, the halves of the range switch with their pull-downs, and the detector's sensing pair.
- PC and PC_B each have one 1.2 um Metal3 column, at x = -3 and +3 um. In every symmetric row both phases' tracks have the same length, and every capacitor on a phase is reached from its phase column straight below its plate. Their wiring is balanced as described under Results.

## Routing

Each device row takes its sources and drains down to Metal2 tracks, one track per net, and its gates up through a poly bar to Metal2 tracks above the row. Every net has one or more Metal3 columns, which PLAN at the end of the script lists. A via is placed wherever a track crosses a column of its own net, and nowhere else. Nets of different blocks share an x where their columns do not overlap in height. Resistor ends and capacitor plates reach their columns on Metal4. Phase, tail, header and supply tracks are 0.6 um wide and the others 0.3 um.

A PLAN entry may give a floor as a third number, below which its column takes no track, so that a net's column in one block does not reach down to the same net's tracks in another (the range block's VSS columns at ±15.8 um). A row may also let nets of its left and right halves share track levels (SHARE in the script), which keeps the precharge's rows low and its legs' tracks mirror images.

A row that is not symmetric reaches only the nearest column of each net. A net with a column on each side is therefore joined by a symmetric row or by a Metal4 track across the core: BIAS2 at the top of R2A and R2B, IPAIR at the bottom of the pair's resistors, and XG from its inner columns to the columns beside RA and RB.

The script stops before writing the GDS when a device of a block is not drawn, when a MOS does not split into its slices, when a net has tracks but no column, when a net's tracks and columns fall into separate parts, or when two nets' wires on one layer come within 0.25 um of each other (1.64 um on TopMetal1).

## Results

| figure | value | run |
|---|---|---|
| DRC errors (kit's KLayout deck) | 0 | `signoff run signoff/pcg_core.toml -j 4` with the range precharge drawn |
| LVS (Magic and netgen) | match | same run |
| planted fault | caught by LVS | same run |
| area | 12,302 um² (62.4 by 197.1 um) | same run |
| wiring_fF, all nets | 1,294.9 fF | same run |
| wiring on PC and PC_B, each with the 25.6 fF between them | 108.9 fF and 109.0 fF | `python3 tools/phase_wiring.py` on the netlist of `signoff extract signoff/pcg_core.toml pcg_core` |
| swing at the 600 MHz setting | 93.0% (tt), 82.8% (slow_hot), 100.6% (slow_cold), 92.0% (fast_cold) | core bench in the same run |

With the phase tracks in the same order in every row, PC carried 111.0 fF and PC_B 106.1 fF. The phase tracks below the NMOS pair therefore change places (SWAP in the script), which brings the sums within 0.3 fF of each other. The neighbours still differ by a few fF, since PC lies next to more of HEAD and PC_B next to more of VDD and VSS, but all three are at AC ground. After a change of the circuit, the sums should be compared again with tools/phase_wiring.py and the rows that swap chosen anew.

The core bench simulates pcg_top with the extracted core and drops the pcg_core_wires estimate, because the extraction holds the core's own wiring. It runs for 200 ns and takes the swing over the last 30 ns, once it moves by less than 1% from the 30 ns before. With 300 ns records the swings were 93.1%, 82.9%, 100.6% and 92.0%, so the shorter record moves them by at most 0.1 point. The rebuilt core starts at every corner. The peak-to-peak swing at slow_cold is slightly more than VDD.

The run times on this machine were 0.5 s for `make layout` and 1.4 s for `signoff extract signoff/pcg_core.toml pcg_core`. In `signoff run signoff/pcg_core.toml -j 2`, DRC took 9 s, LVS 4 s, the extraction 4 s and the fault 2 s. The core bench, with its earlier 300 ns records, ran its four corners two at a time in 713 s, 292 to 380 s a corner, and the whole run used 1,351 CPU seconds. With 200 ns records it ran in 221 s of wall time in the whole `.ci/run` of bd605f4, 780 s added over the four corners while eight runs shared the cores, and 215 s at slow_cold alone on an idle machine (`signoff sim signoff/pcg_core.toml core --corner slow_cold`).

## The netlist that signoff/pcg.toml simulates

Magic writes each finger of a drawn transistor as its own device, so the extracted core holds 460 transistors against the schematic's 84, and each step of a transient evaluates all of them. `make extract` runs `signoff extract signoff/pcg_core.toml pcg_core` and then tools/merge_fingers.py, which writes build/extracted/pcg_core_merged.spice. Fingers with one model, gate, bulk, w and l between the same two nets become one device with m equal to their count, and the drain and source areas and perimeters are summed on each net and shared out over the m copies. The 21 dummies with all four terminals on one net are left out. The m is the kit device's own parameter, which its subcircuit passes to the model as mult, so ngspice does not drop it as it can an m on a subcircuit of the project's. Capacitors and resistors pass through unchanged, so the merged netlist keeps every capacitance of Magic's. The `extracted` key of pcg_core in signoff/pcg.toml and crossings/pcg_crossings.toml names this file, and signoff checks it against the schematic in each run. signoff/pcg_core.toml still simulates Magic's netlist, so its DRC, LVS and planted fault judge the drawn layout itself.

| figure | Magic's netlist | merged netlist | run |
|---|---|---|---|
| transistors in pcg_core | 460 | 84 | header of build/extracted/pcg_core_merged.spice |
| transistors in pcg_core before the range precharge | 433 | 58 | same |
| CPU time of a phase run at tt, sample 1, run alone | 153.8 s | 39.7 s | ngspice by hand on the decks that signoff wrote |
| tuning at tt: band edges (MHz), swing (%), start-up (ns) | 561.92, 588.87, 528.34, 554.33; 90.961; 32 | 561.92, 588.87, 528.34, 554.33; 90.961; 32 | Magic's: the last whole `signoff run signoff/pcg.toml` before the merge; merged: `signoff sim signoff/pcg.toml tuning --corner tt,fast_cold` |
| tuning at fast_cold, same figures | 578.96, 632.41, 545.95, 596.30; 90.589; 14 | 578.96, 632.41, 545.95, 596.30; 90.591; 14 | same runs |

Without mismatch the two netlists give the same figures to at least four digits. With mismatch they draw different samples, because a merged device takes one draw for its m fingers: the kit scales its threshold and mobility spread with 1/sqrt(m), as for separate fingers, but gives all m fingers one w and l spread, which separate fingers would average. The phase at tt, sample 1, was 180.04 deg on Magic's netlist and 179.54 deg on the merged one.

## Updating after a change of the circuit

1. Change cir/ and run `make layout`. A new w, l or ng needs nothing more, as long as a pair keeps an even ng (the PMOS loads a multiple of 4), MT1 keeps an ng divisible by 16 and MT2 one divisible by 8, and no row grows into the resistors beside it (the script reports the wires that meet).
2. Draw each new device in its block's function (`gyrator`, `detect`, `pair` or `range_switch`). A MOS goes into a row with `row.add(*single(devices["XNEW"], net))`, a matched pair into `pair_row`, a resistor with `resistor` and a capacitor with `capacitor`, a matched pair of capacitors at the x that `mirrored` gives. The script names any device that a block leaves out.
3. Give each new net a column in PLAN, at an x that no other net uses in the same height. The bottom plate of a capacitor needs a column of its net under its Metal5 plate. Its top plate is strapped straight down when the column runs under the plate, and sideways otherwise.
4. A new PMOS row needs an ntap1 and an NWell as in `pair`, and a new NMOS row a ptap1 within 20 um.
5. A resistor is drawn with the b of its schematic line. Bends that would shorten a long one must therefore be given in cir/ first, because the kit's model takes its length from b as well.
6. Check the match with `signoff extract signoff/pcg_core.toml pcg_core`, which takes seconds, then run `signoff run signoff/pcg_core.toml --only drc,lvs,pex` and the whole configuration. Run `make picture` and commit the picture.

## Planted fault

tests/faults/open_range_plates.patch makes the top-plate strap of each range capacitor start at the edge of its Metal5 plate, short of the TopVia1 below it. PC and PC_B then no longer reach the range capacitors, and LVS fails. signoff/pcg_core.toml lists it as a fault that must fail lvs.
