# Search logic

woosa_search runs the start-up calibration and holds the select register. It is clocked by cal_clk (31.25 MHz) and drives the select and calibration switches of the array, the integrator controls and the comparator strobe. For each position it compares every candidate with the reference, then keeps the smallest candidate above the reference, or the largest candidate when none is above. The RTL is rtl/woosa_search.sv. It is synthesised for sky130hd and simulated in ngspice through d_cosim (rtl/woosa_search_cosim.sv).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| cal_clk | input | 1 | calibration clock, 32 ns |
| rst_n | input | 1 | asynchronous reset, active low |
| cal_start | input | 1 | a rising edge starts a search |
| cmp_out | input | 1 | comparator decision, high when source X sank more current than source Y |
| sel | output | 54 | select switches, candidate p*6 + c |
| cal_a, cal_b | output | 55 | calibration switches to line A and line B, index 54 is the reference |
| clk_en | output | 1 | conversion clock enable, low during the search and the settling after it |
| int_en, int_rst, int_swap, int_chop | output | 1 | integrator enable, reset, line crossing and load chopper |
| cmp_clk | output | 1 | comparator strobe |
| cal_done | output | 1 | high once a search has finished, low from the next start |

Every output is a register. The reset selects candidate 0 at every position, opens every calibration switch, sets clk_en high and every other control low.

## Parameters

| Parameter | Default | Description |
|---|---|---|
| POSITIONS | 9'h1ff | positions that are searched |
| CANDIDATES | 6'h3f | candidates that take part at each searched position |
| WAIT_CYCLES | 640 | cycles from the detected start to the first comparison, 1 to 1024 |

The default wait covers the 20 us that the startup row allows the bias. Only a run that starts from a settled bias may shorten it. The whole-circuit run uses POSITIONS = 9'b000010000, CANDIDATES = 6'b000011 and WAIT_CYCLES = 32.

## Sequence

cal_start is sampled on the rising edge of cal_clk and its rising edge is found one cycle later. Counting the first edge that samples cal_start high as edge 1, cal_done falls on edge 2 and the first comparison starts on edge WAIT_CYCLES + 2. clk_en stays high during the wait, so the converter keeps running.

One comparison takes 136 cycles, counted from the edge that starts it. Source X is on line A in phase 1.

| Cycles | Interval | Line A | Line B | int_en | int_rst | int_swap | int_chop | cmp_clk |
|---|---|---|---|---|---|---|---|---|
| 0 to 3 | reset | X | Y | high | high | low | low | low |
| 4 to 67 | phase 1 | X | Y | high | low | low | toggles | low |
| 68 to 131 | phase 2 | Y | X | high | low | high | toggles | low |
| 132 to 135 | decision | none | none | low | low | high | low | high |

int_chop toggles every 4 cycles and is low in the first 4 cycles of each phase, so it changes state 16 times a phase and is in the same state at both phase boundaries. The strobe rises on the edge that ends phase 2, and cmp_out is sampled on the edge that ends cycle 135, with cmp_clk still high. The next comparison starts on that same edge.

At each searched position the candidates are first compared in ascending order with the reference (X is the candidate, Y is index 54). A candidate whose answer is high is above the reference. The members are the candidates above the reference, or all candidates when none is above. The first member is the best so far, and every later member is compared with it (X is the member, Y is the best so far). Above the reference the member replaces the best when the answer is low, otherwise when the answer is high. A position with N candidates and M members therefore takes N + M - 1 comparisons, at most 11, and the whole search at most 99 (14,138 cycles or 452 us with the default wait).

sel of a position is all low from the first comparison of that position until the edge that ends its last comparison, which selects the result. Positions not yet searched keep their selection, candidate 0 after a reset. After the last comparison clk_en stays low for 32 more cycles while the bias recovers from the last selected source, then clk_en and cal_done rise on the same edge.

## Verification

| Bench | Command | Figure | Result |
|---|---|---|---|
| logic | rtl/tb/run_logic.sh (make logic) | failures | 0 |
| reset | rtl/tb/run_reset.sh (make reset-test) | unknown_outputs | 0 |
| flow | flow/run.sh (make flow) | setup_slack_ns, hold_slack_ns, violations | 12.537 ns, 0.0948 ns, 0 |

The logic bench (rtl/tb/logic_tb.sv) runs the RTL in Icarus against a behavioural model of the search. The model writes the expected value of every output for every cycle from the sequence above and compares all of them on each rising edge, together with rules that hold whatever the model says: exactly one source on each line while int_en is high, no candidate selected while it is on a line, at most one candidate selected at each position, and clk_en low during every comparison. The comparator answers come from source currents (cmp_out is high when X is strictly larger) or, in the seeded-answer runs, from a bit sequence that no set of currents need produce. The model decides from the answers alone. cmp_out is driven unknown except from 4 ns after the strobe rises until 1 ns after it falls, so a decision sampled at any other time reads an unknown. Each parameter set runs hand-made cases (every candidate above the reference, none above, one equal to the reference, two equal candidates above and below, all equal), a reset in phase 2 of the second comparison followed by a search from the reset state, and seeded runs from a xorshift generator with fixed seeds.

| Set | POSITIONS | CANDIDATES | WAIT_CYCLES | Searches | Comparisons | Cycles |
|---|---|---|---|---|---|---|
| full_wait16 | 9'h1ff | 6'h3f | 16 | 23 | 1925 | 263,146 |
| full_wait640 | 9'h1ff | 6'h3f | 640 | 13 | 1115 | 161,182 |
| pair | 9'b000010000 | 6'b000011 | 32 | 19 | 51 | 8386 |
| sparse | 9'b100100010 | 6'b101100 | 16 | 19 | 257 | 36,082 |

The four sets take about 15 s together (make logic). The planted fault tests/faults/logic_keep_largest.patch makes the tournament keep the larger candidate above the reference as well, and the bench then reports 423,650 failures.

The reset test (rtl/tb/reset_tb.sv) starts with every register unknown and runs two clock cycles with rst_n unknown. It then holds rst_n low for three cycles with cal_start and cmp_out driven, releases it and runs two more cycles, and counts the output bits that are x or z during and after the reset. It runs with both inputs low and both high at the default parameters, and with both high at the whole-circuit parameters. Each run first confirms that all 171 output bits are unknown at power-up, because a test that starts from known values proves nothing.

The older smoke bench (tests/cases/search_smoke_tb.sv, run by the pytest suite in tests/test_search.py) is kept beside these.

## Physical flow

flow/run.sh takes the RTL through the stock OpenROAD flow scripts on sky130hd with flow/config.mk, in build/flow, and then times the final database at both corners. Yosys reads the RTL through its built-in read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs at two corners (CORNERS = slow fast), the slow corner from sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner from sky130_fd_sc_hd__ff_n40C_1v95, with a hold margin of 0.1 ns. The SDC (flow/woosa_search.sdc) clocks cal_clk at 32 ns with 0.2 ns of uncertainty, applies a 5% derate early and late, and constrains every input and output at 20% of the period against cal_clk, with a buf_2 driver on the inputs and 50 fF on the outputs.

After the flow the script reads 6_final.odb with the flow's extracted 6_final.spef at both corners, reads the SDC again and reports the worst slack with OpenSTA. The route violations are those left by the last detailed route iteration, and the antenna violations come from check_antennas on the final database.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| setup slack | 12.537 ns | 21.841 ns | 12.537 ns |
| hold slack | 0.4734 ns | 0.0948 ns | 0.0948 ns |

Detailed routing left no violation and check_antennas found none. Synthesis gives 1054 cells (10,334 um2), and the placed design covers 42% of a 188 um square die. The run takes about 3.5 minutes on two threads. The worst setup path runs from cmp_out to a cal_b register, and the worst hold path is a select register's own feedback at the fast corner.

The flow's own make lvs fails as installed, so it is not run, and the routed search logic has no LVS check.
