# pcg_bist logic

pcg_bist sends a PRBS7 pattern (x^7 + x^6 + 1) through the two SBL chains of pcg_load and counts the bits that come back correct. Chain A is launched on CLK rising and chain B on CLK falling. Each chain is a conversion buffer, four SBL buffers on alternating phases and a sense-amplifier flip-flop (SAFF), so a bit launched on one edge is sampled LATENCY_A (or LATENCY_B) edges of the same kind later. After LATENCY fill edges each chain makes COMPARES compares and then stops. The reset comes from the bench. It is asserted at once and released to each chain through a synchroniser on that chain's own edge.

## Ports

The ports are packed into two buses for d_cosim.

| port | signal | direction | use |
|---|---|---|---|
| in[0] | CLK | input | clock, from pcg_clkbuf on PC |
| in[1] | DOUT_A | input | SAFF output of chain A, changes as CLK falls |
| in[2] | DOUT_B | input | SAFF output of chain B, changes as CLK rises |
| in[3] | rst_n | input | reset, active low, asserted asynchronously and released through the synchronisers |
| out[0] | DIN_A | output | pattern into chain A's conversion buffer |
| out[1] | DIN_B | output | pattern into chain B's conversion buffer |
| out[7:2] | good_a | output | correct compares of chain A |
| out[13:8] | good_b | output | correct compares of chain B |

## Registers

Each chain has its own set, clocked on its launch edge.

| register | width | reset | contents |
|---|---|---|---|
| sync | 2 | 0 (by rst_n) | reset synchroniser, whose second bit resets the chain's other registers |
| prbs | 7 | 7'h7f (A), 7'h55 (B) | pattern generator |
| din | 1 | 0 | launched bit, which is bit 6 of prbs |
| sent | LATENCY - 1 | 0 | bits launched two or more edges ago |
| fill, filled | 6, 1 | 0 | edges counted before the first compare |
| done | 6 | 0 | compares made |
| sample, expected | 1, 1 | 0 | DOUT and the bit it must equal, taken at the sample edge |
| compare, hit | 1, 1 | 0 | the sample is a compare, and it matched |
| good | 6 | 0 | correct compares |

DOUT_A changes as CLK falls and is sampled at the next rising edge, so it has half a period to reach pcg_bist (DOUT_B likewise with the edges swapped). It is therefore only registered at its sample edge. The compare is made one edge later and counted one edge after that, so each count settles two edges after its last compare. The system bench reads the counts at 173 ns. Without the synchronisers they had settled by 140 ns even at 532.7 MHz (slow_cold). The synchronisers delay each chain's start by two of its periods, so at slow_cold the counts settle by about 144 ns.

DIN_A and DIN_B have registers of their own that reset to 0. Bit 6 of each PRBS register resets to 1, which the kit's flip-flops hold inverted, and reading DIN from there would put an inverter on the half-period path to the conversion buffer. Only the bit driven during reset differs, and that bit is never compared.

These two changes leave the system bench as it was. `signoff sim signoff/pcg.toml system --corner tt` gave bit_errors = 0 (good_a = good_b = 32) at 588.04 MHz, with setup margins at the conversion inputs of 519.9 ps (A) and 650.6 ps (B). With DOUT compared in its half period and DIN read from the PRBS registers, the same command gave 521.2 ps and 650.5 ps and the same other figures.

## Reset

Each chain has a two-flop reset synchroniser on its own edge, chain A's on CLK rising and chain B's on CLK falling. rst_n clears both synchronisers directly, and the second flop of each clears the other registers of its chain, so the reset takes effect at once, with or without a clock. After rst_n rises, each synchroniser shifts in a 1 on its chain's edges. The chain's registers leave reset on the second of those edges and launch their first bit on the third.

A release close to an edge may be taken by that edge or by the next one, and it may leave the first flop metastable. The second flop has a whole period to resolve it, and every register of the chain leaves reset on the same edge of its own clock. The bench can therefore release the reset at any time, with CLK running.

With the synchronisers, `signoff sim signoff/pcg.toml system --corner tt` gave bit_errors = 0 (good_a = good_b = 32) at 588.04 MHz, with setup margins at the conversion inputs of 521.9 ps (A) and 654.5 ps (B). `signoff sim signoff/pcg.toml system --corner slow_cold` gave bit_errors = 0 (32 and 32) at 532.29 MHz, with 431.3 ps and 512.5 ps.

## Logic testbench

The testbench (bench/logic_tb.sv) runs pcg_bist in Icarus against a behavioural model of each chain. The model has 2 LATENCY - 1 stages on alternating edges, starting on the edge opposite the launch edge, each with a delay of 150 ps. The last stage stands for the fourth buffer and the SAFF, so a bit launched on edge n is at DOUT before edge n + LATENCY. The model can invert the bit that its conversion stage takes, or hold DOUT at a fixed value. CLK is a behavioural stand-in for the generator's PC, and chain B is clocked on its inverse.

The period is given by `+period_ps` (1700 ps by default, which is 588 MHz, the frequency of the 600 MHz setting at tt in the system bench). The command bench runs the testbench at 1700, 1786 and 1563 ps, which are 588, 560 and 640 MHz, and adds the figures of the three runs.

Each case releases the reset, runs 50 periods, checks both counts, runs 10 more periods and checks them again. The reset is released in the middle of a low phase, except in the cases that release it near an edge. The testbench records the bit on DIN after every launch edge, counted from the second edge of the chain after rst_n rises, and the expected count of a stuck chain is computed from those records.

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

The SDC (flow/pcg_bist.sdc) gives each port a budget from the mean clock arrival at the registers, through the sign-off tool's `at_mean_arrival`. The tree is built with the stock timing repair skipped, and the post-CTS step sources the SDC again so that the budgets follow the built tree before it repairs timing.

| ports | edge | external delay |
|---|---|---|
| DOUT_A | CLK falling | 0 to 0.28 ns |
| DOUT_B | CLK rising | 0 to 0.28 ns |
| DIN_A | CLK falling | 0 to 0.10 ns |
| DIN_B | CLK rising | 0 to 0.10 ns |
| good_a | CLK rising | 0 to 0.28 ns |
| good_b | CLK falling | 0 to 0.28 ns |
| rst_n | none | not timed |

The DOUT and count budgets are 20% of the period. DIN needs to be settled when the conversion buffer's phase rises, and outside pcg_bist it passes only the bench's buffer, so its budget is that buffer's delay at the slow corner. rst_n is released at a time of the bench's own choosing and drives only the synchronisers, so none of its paths is timed. Each synchronised reset is timed on its chain's edge, from the synchroniser's second flop to the recovery and removal checks of the chain's registers.

The figures are read by OpenROAD from the routed design, one corner a session, with the parasitics that OpenRCX extracted in the finish stage. The platform has one set of extraction rules, so both corners use the same nominal parasitics. OpenRCX writes the clock buffers' names with escaped brackets, which OpenSTA then cannot find, so the script unescapes them before reading the SPEF. The stock flow's own final report lacks those parasitics.

`bash flow/run.sh` gave:

| corner | worst setup slack (ns) | worst hold slack (ns) |
|---|---|---|
| slow | 0.042 | 0.245 |
| fast | 0.231 | 0.086 |

- setup_slack_ns = 0.042, from DOUT_A to its sample register at the slow corner
- hold_slack_ns = 0.086, between the two flops of chain A's synchroniser at the fast corner
- the synchronised resets have a worst recovery slack of 0.341 ns (slow) and a worst removal slack of 0.193 ns (fast)
- route_violations = 0, after the detailed router's last iteration
- 271 cells (168 after synthesis, 70 of them flip-flops), 5,492 um^2 of cells at 44% utilization on a 148.5 um by 148.5 um die
- CPU time 65.8 s user and 15.1 s system, 77 s of wall time on one thread, nearly all of it in the flow

The parsers of both command benches have unit tests in tests/figures, which `make test` runs.

Two choices above come from earlier runs of this flow. With DOUT compared and counted in the half period after it changes, setup missed by 0.78 ns at the slow corner and by 0.11 ns at the fast one, which is why the sample, compare and count steps are split. With the default clock tree of sg13g2_buf_4, DOUT_B's path to its sample register missed by 8 ps at the slow corner. There the tree's latency for CLK rising at the reference register was 0.506 ns, against 0.431 ns for CLK falling at chain B's sample register. sg13g2_buf_8 shortens the tree and that gap.
