# Layout of pcg_core

pcg_core is drawn by layout/pcg_core.py from the kit's PCells (library SG13_dev) and from the subcircuits in cir/pcg_core.sp, cir/pcg_pair.sp, cir/pcg_gyrator.sp and cir/pcg_range.sp. Every size and every net of the layout is read from those files, so a size change in cir/ reaches the GDS with `make layout`, which writes build/layout/pcg_core.gds. The picture doc/pcg_core_layout.png is made from that GDS by layout/picture.py (`make picture`). The coil and the 5 pF SBL load are not drawn.

## Floorplan

The tank's axis is x = 0, with PC on the left and PC_B on the right. The blocks are stacked from the bottom:

| block | y (um) | contents |
|---|---|---|
| pcg_gyrator | 0 to 58 | four tail mirror rows, the M2 pair with the start-up NMOS, the M1 pair, the PMOS loads with the start-up PMOS in their own well, RA and RB upright on either side, RS on the right, C1 over the mirrors |
| pcg_pair | 58 to 85 | the footer N3 with the enable delay's NMOS, the NMOS pair, the PMOS pair with the clamps and the delay's PMOS |
| pcg_range | 85 to 129 | the two halves of the switch with N2, P1 in its own well, C1 and C2 mirrored about the axis, and the four rhigh legs along both sides |

Matching is handled as follows:

- The NMOS and PMOS cross-coupled pairs, the gyrator's M1 and M2 pairs and its PMOS loads are rows A B B A of half devices, with a dummy at each end.
- The tail mirrors are interdigitated. Each of the four rows holds T1 T2 T1 T2 on the left and the mirror image on the right, where a T1 slice is 8 fingers of MT1 and a T2 slice is 1 finger of MT2. MB sits at the centre of the third row and dummies at the other centres.
- The range capacitors are mirror images about the axis, and so are the two halves of the switch.
- PC and PC_B each have one 1.2 um Metal3 column, at x = -3 and +3 um. In every symmetric row both phases' tracks have the same length, and each range capacitor's top plate is reached from its phase column straight below it. Their wiring is balanced as described under Results.

## Routing

Each device row takes its sources and drains down to Metal2 tracks, one track per net, and its gates up through a poly bar to Metal2 tracks above the row. Every net has one or more Metal3 columns, which PLAN at the end of the script lists. A via is placed wherever a track crosses a column of its own net, and nowhere else. Resistor ends and capacitor plates reach their columns on Metal4. Phase, tail and supply tracks are 0.6 um wide and the others 0.3 um.

The script stops before writing the GDS when a device of a block is not drawn, when a MOS does not split into its slices, when a net has tracks but no column, or when two nets' wires on one layer come within 0.25 um of each other.

## Results

| figure | value | run |
|---|---|---|
| DRC errors (kit's KLayout deck) | 0 | `signoff run signoff/pcg_core.toml` |
| LVS (Magic and netgen) | match | same run |
| area | 7,936 um² (61.4 by 129.3 um) | same run |
| wiring_fF, all nets | 720.0 fF | same run |
| wiring on PC and PC_B, each with the 24.6 fF between them | 93.8 fF each | `python3 tools/phase_wiring.py` on the netlist of `signoff extract signoff/pcg_core.toml pcg_core` |
| swing at the 600 MHz setting | 86.2% (tt), 15.7% (slow_hot), 94.3% (slow_cold), 90.0% (fast_cold) | core bench, `signoff run signoff/pcg_core.toml` |

The phases' neighbours are not mirror images, because the start-up NOR and the enable delay are asymmetric circuits and in each row one phase track lies deeper than the other. With every row alike, PC carried 95.0 fF and PC_B 90.1 fF. The phase tracks therefore change places in the M2 row and in the PMOS pair row (`swap_phases`), which brings both to 93.8 fF. After a change of the circuit, the sums should be compared again with tools/phase_wiring.py and the rows that swap chosen anew.

The core bench simulates pcg_top with the extracted core and drops the pcg_core_wires estimate, because the extraction holds the core's own wiring. At slow_hot the generator does not start, as with the schematic. At slow_cold the extracted core starts only after about 170 ns, so the bench runs for 300 ns and takes the swing over the last 30 ns, once it moves by less than 1% from the 30 ns before.

The run times on this machine were 0.5 s for `make layout` and 1.2 s for `signoff extract signoff/pcg_core.toml pcg_core`. In `signoff run signoff/pcg_core.toml -j 2`, DRC took 8 s, LVS 4 s, the extraction 4 s, the fault 2 s and the core bench at four corners 520 s, and the whole run used 893 CPU seconds.

## Updating after a change of the circuit

1. Change cir/ and run `make layout`. A new w, l or ng needs nothing more, as long as a pair keeps an even ng, each tail mirror keeps an ng divisible by 16, and no row grows into the resistors beside it (the script reports the wires that meet).
2. Draw each new device in its block's function (`pair`, `gyrator` or `range_switch`). A MOS goes into a row with `row.add(*single(devices["XNEW"], net))`, a matched pair into `pair_row`, a resistor with `resistor` and a capacitor with `capacitor`. The script names any device that a block leaves out.
3. Give each new net a column in PLAN, at an x that no other net uses in the same height. The bottom plate of a capacitor needs a column of its net under its Metal5 plate. Its top plate is strapped straight down when the column runs under the plate, and sideways otherwise.
4. A new PMOS row needs an ntap1 and an NWell as in `pair`, and a new NMOS row a ptap1 within 20 um.
5. Check the match with `signoff extract signoff/pcg_core.toml pcg_core`, which takes seconds, then run `signoff run signoff/pcg_core.toml --only drc,lvs,pex` and the whole configuration. Run `make picture` and commit the picture.

## Planted fault

tests/faults/open_range_plates.patch makes the top-plate strap of each range capacitor start at the edge of its Metal5 plate, short of the TopVia1 below it. PC and PC_B then no longer reach the range capacitors, and LVS fails. signoff/pcg_core.toml lists it as a fault that must fail lvs.
