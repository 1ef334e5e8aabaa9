# pcg_bist logic

pcg_bist sends a PRBS7 pattern (x^7 + x^6 + 1) through the two SBL chains of pcg_load and counts the bits that come back correct. Each chain is a conversion buffer, four SBL buffers on alternating phases and a sense-amplifier flip-flop (SAFF). Chain A's registers run on CLK rising and chain B's on CLK falling, and each DIN is launched on the opposite edge, as its conversion buffer's phase rises. A bit that enters the pattern register on one edge of its chain is sampled LATENCY_A (or LATENCY_B) edges of the same kind later, four in both chains. After LATENCY fill edges each chain makes COMPARES compares and then stops. The reset comes from the bench. It is asserted at once and released to each chain through a synchroniser on that chain's own edge.

## Ports

The ports are packed into two buses for d_cosim.

| port | signal | direction | use |
|---|---|---|---|
| in[0] | CLK | input | clock, from pcg_clkbuf on PC |
| in[1] | DOUT_A | input | SAFF output of chain A, changes as CLK falls |
| in[2] | DOUT_B | input | SAFF output of chain B, changes as CLK rises |
| in[3] | rst_n | input | reset, active low, asserted asynchronously and released through the synchronisers |
| out[0] | DIN_A | output | pattern into chain A's conversion buffer, launched as CLK falls |
| out[1] | DIN_B | output | pattern into chain B's conversion buffer, launched as CLK rises |
| out[7:2] | good_a | output | correct compares of chain A |
| out[13:8] | good_b | output | correct compares of chain B |

## Registers

Each chain has its own set, clocked on its own edge, except the DIN register.

| register | width | reset | contents |
|---|---|---|---|
| sync | 2 | 0 (by rst_n) | reset synchroniser, whose second bit resets the chain's other registers |
| prbs | 7 | 7'h7f (A), 7'h55 (B) | pattern generator |
| din | 1 | 0 | launched bit, bit 6 of prbs taken on the opposite edge |
| sent | LATENCY - 1 | 0 | bits that left prbs two or more edges ago |
| fill, filled | 6, 1 | 0 | edges counted before the first compare |
| done | 6 | 0 | compares made |
| sample, expected | 1, 1 | 0 | DOUT and the bit it must equal, taken at the sample edge |
| compare, hit | 1, 1 | 0 | the sample is a compare, and it matched |
| good | 6 | 0 | correct compares |

DOUT_A changes as CLK falls and is sampled at the next rising edge, so it has half a period to reach pcg_bist (DOUT_B likewise with the edges swapped). It is therefore only registered at its sample edge. The compare is made one edge later and counted one edge after that, so each count settles two edges after its last compare. The system bench reads the counts at 173 ns. Without the synchronisers they had settled by 140 ns even at 532.7 MHz (slow_cold). The synchronisers delay each chain's start by two of its periods, so at slow_cold the counts settle by about 144 ns.

The conversion buffer takes its bit early in its phase's rise and ignores DIN until the phase has fallen again. CLK follows PC through pcg_clkbuf, so PC_B rises shortly before CLK falls and PC shortly before CLK rises. DIN_A is therefore launched as CLK falls, just after chain A's window has closed, and has a whole period, less the clock buffer's and the clock tree's delay, to settle for the next window (DIN budget below). DIN_B is launched as CLK rises for the same reason. The bit that a DIN register takes is bit 6 of its chain's PRBS register, half a period after that register has shifted.

## Reset

Each chain has a two-flop reset synchroniser on its own edge, chain A's on CLK rising and chain B's on CLK falling. rst_n clears both synchronisers directly, and the second flop of each clears the other registers of its chain, so the reset takes effect at once, with or without a clock. After rst_n rises, each synchroniser shifts in a 1 on its chain's edges. The chain's registers leave reset on the second of those edges, and the DIN register launches its first bit on the opposite edge that follows.

A release close to an edge may be taken by that edge or by the next one, and it may leave the first flop metastable. The second flop has a whole period to resolve it, and every register of the chain leaves reset on the same edge of its own clock. The bench can therefore release the reset at any time, with CLK running.

## DIN budget

We measured each DIN's window on the system bench at the 600 MHz setting by stepping the d_cosim delay of pcg_bist in 50 ps steps (`signoff sim signoff/pcg.toml system --corner CORNER --at logic_delay=...`) and reading din_a_delay_ps and din_b_delay_ps, the DIN edge at pcg_top's pin after its launch edge at the CLK pin. The latest settling is the last step at which all 32 bits of the chain came through, and the next step lost bits. From some later step on, the chain took every bit one period late, so a change that comes that late after one launch edge, less a period, leaves the window that has just closed alone. That is the earliest change, negative where it lies before the launch edge. Neither edge is known closer than the 50 ps step, and each figure is on the safe side of it.

| corner | frequency (MHz) | DIN_A latest settling, earliest change (ps) | DIN_B latest settling, earliest change (ps) | DIN_A, DIN_B with the routed delay (ps) | setup margin A, B (ps) |
|---|---|---|---|---|---|
| tt | 587.4 | 1423, -179 | 1324, -329 | 999, 1000 | 424, 324 |
| slow_hot | 546.9 | 1429, -301 | 1232, -492 | 1060, 1060 | 369, 172 |
| slow_cold | 532.2 | 1327, -451 | 1230, -499 | 1054, 1055 | 274, 175 |
| fast_cold | 628.6 | 1434, -107 | 1336, -205 | 401, 403 | 1033, 933 |

The routed delay is pcg_bist's latest from CLK to DIN, 0.876 ns with the slow Liberty, at tt and the slow corners, and its earliest, 0.317 ns with the fast Liberty, at fast_cold. DIN_B's window is shorter than DIN_A's because CLK rises later after PC's mid-rail crossing than it falls after PC_B's. Both windows close at about the same point of their phase's rise, between 223 and 275 ps ahead of its mid-rail crossing at slow_hot (setup_a_ps and setup_b_ps at the last passing and the first failing step). Every change comes at least 0.5 ns after the earliest change that the window allows.

Note that the latest settling is tied to the next rise of the phase, so it shrinks by as much as the period does. At slow_hot DIN_B's 172 ps of margin is used up at about 604 MHz, and at slow_cold its 175 ps at about 587 MHz. The generator reaches neither at those corners today (547.2 and 532.7 MHz at code 15 of the high range).

## Logic testbench

The testbench (bench/logic_tb.sv) runs pcg_bist in Icarus against a behavioural model of each chain. The model has five stages on alternating edges, each with a delay of 150 ps. The first, the conversion buffer, evaluates on the edge that launches DIN and takes the bit launched one period earlier, as the real buffer does because its window closes before DIN moves. The last stands for the fourth buffer and the SAFF, so a bit that enters the pattern register on edge n is at DOUT before edge n + LATENCY. The model can invert the bit that its conversion stage takes, or hold DOUT at a fixed value. CLK is a behavioural stand-in for the generator's PC, and chain B is clocked on its inverse.

The period is given by `+period_ps` (1700 ps by default, which is 588 MHz, the frequency of the 600 MHz setting at tt in the system bench). The command bench runs the testbench at 1700, 1786 and 1563 ps, which are 588, 560 and 640 MHz, and adds the figures of the three runs.

Each case releases the reset, runs 50 periods, checks both counts, runs 10 more periods and checks them again. The reset is released in the middle of a low phase, except in the cases that release it near an edge. The testbench counts each chain's edges from the second after rst_n rises and records the bit on DIN after the launch edge that follows each of them, and the expected count of a stuck chain is computed from those records.

| case | expected good_a | expected good_b | result at each period |
|---|---|---|---|
| clean pattern | 32 | 32 | 32, 32 |
| bit 10 of chain A inverted | 31 | 32 | 31, 32 |
| bit 10 of chain B inverted | 32 | 31 | 32, 31 |
| chain A stuck at 1 | ones among bits 1 to 32 of DIN_A | 32 | 13, 32 |
| chain B stuck at 0 | zeros among bits 1 to 32 of DIN_B | 32 | 32, 19 |
| dead clock (CLK held low) | 0 | 0 | 0, 0 |
| reset 20 periods into the window, then released | 32 | 32 | 32, 32 |
| reset released 1 ps before, at and 1 ps after a CLK rising edge (three cases) | 32 | 32 | 32, 32 |
| reset released 1 ps before, at and 1 ps after a CLK falling edge (three cases) | 32 | 32 | 32, 32 |

The cases near an edge cover both ways that a synchroniser can take the release. In Icarus the edge itself takes a release at the same instant, as it takes one 1 ps before, and a release 1 ps after the edge is taken by the next one. Note that a simulation without delays cannot show the hazard that the synchronisers remove, which is the registers of one chain leaving reset on different edges through the skew of the reset tree. The flow's recovery and removal checks cover that.

The clean case also checks that every recorded bit of both chains obeys x^7 + x^6 + 1 and that the pattern is not all zeros. A stuck case whose expected count comes out as 0 or 32 counts as a failure, because it would not tell a stuck chain from a dead or a clean one. A case that cannot run counts as a failure. This covers a period too short for the model's stages, which `make test` checks, and a testbench that stops before its last case, which a 100 us limit catches.

The testbench prints `failures = N`, the number of checks that did not hold. `python3 bench/logic.py`, the command that `make logic` runs through signoff, printed `failures = 0` over the three periods (39 cases), in 0.25 s.

## Reset test

Each run begins with the reset test. CLK, rst_n, DOUT_A and DOUT_B start unknown. The reset is asserted with the other inputs still unknown, and every output bit is checked for x or z. The clock is then toggled three times with DOUT still unknown and the outputs are checked again. The testbench prints `reset_unknowns = N`, the number of unknown output bits over both checks. The same command printed `reset_unknowns = 0`.

## Planted fault

tests/faults/good_b_reset.patch leaves good_b out of the reset. Applied to a copy of the repository, `python3 bench/logic.py` printed `reset_unknowns = 36` (six bits, two checks, three periods) and `failures = 81`, so logic_reset and logic_bench both fail. The configuration's [[fault]] entry names logic_reset.

## Flow

flow/run.sh takes pcg_bist through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, up to and including the finish stage, with Yosys' read_slang front end. It works in build/ (in a signoff run, under its run folder) and uses one thread. `make flow` runs it through signoff.

| setting | value |
|---|---|
| clock | 1.40 ns (714 MHz) on in[0] |
| timing corners | slow (1.08 V, 125 C) and fast (1.32 V, -40 C), with the kit's Liberty for each |
| derates | 5% early and late on cell and net delays |
| clock uncertainty | 50 ps setup, 20 ps hold |
| repair margins | 50 ps setup, 50 ps hold |
| core utilization, placement density | 35%, 0.60 |
| clock tree | sg13g2_buf_8, clusters of 8, 100 um between buffers |
| routing layers | Metal2 to Metal5, tracks at 0.48 um in x and 0.42 um in y, layer adjustment 0.3 |
| fill cells | sg13g2_fill_1, sg13g2_fill_2 |

The SDC (flow/pcg_bist.sdc) gives each DOUT and count port a budget from the mean clock arrival at the registers, through the sign-off tool's `at_mean_arrival`. DIN_A and DIN_B are timed at the block's pins against CLK at its pin instead, so the clock tree counts against them. The tree is built with the stock timing repair skipped, and the post-CTS step sources the SDC again so that the budgets follow the built tree before it repairs timing.

| ports | edge | external delay |
|---|---|---|
| DOUT_A | CLK falling | 0 to 0.28 ns |
| DOUT_B | CLK rising | 0 to 0.28 ns |
| DIN_A | CLK falling | settled within 1.14 ns of the launch edge, may change from 0.19 ns before it |
| DIN_B | CLK rising | settled within 1.04 ns of the launch edge, may change from 0.19 ns before it |
| good_a | CLK rising | 0 to 0.28 ns |
| good_b | CLK falling | 0 to 0.28 ns |
| rst_n | none | not timed |

The DOUT and count budgets are 20% of the period. The DIN limits come from the window in DIN budget, moved from pcg_top's pins to the block's. On the system bench a kit buffer sits on CLK ahead of pcg_bist and another on each DIN after it, and with the bridges they take 123 ps at tt, 177 to 184 ps at the slow corners and 84 ps at fast_cold. Each settling limit is the least latest settling less that delay, and the change limit is the least earliest change (DIN_A at fast_cold) less it. rst_n is released at a time of the bench's own choosing and drives only the synchronisers, so none of its paths is timed. Each synchronised reset is timed on its chain's edge, from the synchroniser's second flop to the recovery and removal checks of the chain's registers.

The figures are read by OpenROAD from the routed design, one corner a session, with the parasitics that OpenRCX extracted in the finish stage. The platform has one set of extraction rules, so both corners use the same nominal parasitics. OpenRCX writes the clock buffers' names with escaped brackets, which OpenSTA then cannot find, so the script unescapes them before reading the SPEF. The stock flow's own final report lacks those parasitics.

`bash flow/run.sh` gave:

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| slow | 0.057 | 0.243 |
| fast | 0.242 | 0.090 |

- setup_slack_ns = 0.057, from DOUT_A to its sample register at the slow corner
- hold_slack_ns = 0.090, between the two flops of chain B's synchroniser at the fast corner
- the synchronised resets have a worst recovery slack of 0.080 ns (slow, chain B's reset to the DIN_B register, half a period) and a worst removal slack of 0.242 ns (fast)
- DIN_A and DIN_B have a setup slack of 0.214 ns and 0.164 ns (slow) against the limits above; they leave the block 0.876 ns and 0.826 ns after their launch edges at the slow corner and 0.338 ns and 0.317 ns at the earliest at the fast one
- route_violations = 0, after the detailed router's last iteration
- 272 cells (166 after synthesis, 72 of them flip-flops), 5,585 um^2 of cells at 45% utilization on a 149.5 um by 149.5 um die
- CPU time 64.2 s user and 16.2 s system, 76 s of wall time on one thread, nearly all of it in the flow

The parsers of both command benches have unit tests in tests/figures, which `make test` runs.

Two choices above come from earlier runs of this flow. With DOUT compared and counted in the half period after it changes, setup missed by 0.78 ns at the slow corner and by 0.11 ns at the fast one, which is why the sample, compare and count steps are split. With the default clock tree of sg13g2_buf_4, DOUT_B's path to its sample register missed by 8 ps at the slow corner. There the tree's latency for CLK rising at the reference register was 0.506 ns, against 0.431 ns for CLK falling at chain B's sample register. sg13g2_buf_8 shortens the tree and that gap.
