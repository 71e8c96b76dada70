# Search logic

woosa_search runs the start-up calibration and holds the select register. It is clocked by cal_clk (31.25 MHz) and drives the select and calibration switches of the array, the integrator controls and the comparator strobe. For each position it compares every candidate with the reference, then keeps the smallest candidate above the reference, or the largest candidate when none is above. The RTL is rtl/woosa_search.sv. It is synthesised for sky130hd and simulated in ngspice through d_cosim (rtl/woosa_search_cosim.sv).

## Ports

| Port | Direction | Width | Description |
|---|---|---|---|
| cal_clk | input | 1 | calibration clock, 32 ns |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through a two-flop synchroniser |
| cal_start | input | 1 | a rising edge starts a search when the logic is idle, taken through a two-flop synchroniser |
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

cal_start is sampled on the rising edge of cal_clk, passes the second synchroniser flip-flop on the next edge, and its rising edge is found in the cycle after that. Counting the first edge that samples cal_start high as edge 1, cal_done falls on edge 3 and the first comparison starts on edge WAIT_CYCLES + 3. clk_en stays high during the wait, so the converter keeps running.

One comparison takes 136 cycles, counted from the edge that starts it. Source X is on line A in phase 1.

| Cycles | Interval | Line A | Line B | int_en | int_rst | int_swap | int_chop | cmp_clk |
|---|---|---|---|---|---|---|---|---|
| 0 to 3 | reset | X | Y | high | high | low | low | low |
| 4 to 67 | phase 1 | X | Y | high | low | low | toggles | low |
| 68 to 131 | phase 2 | Y | X | high | low | high | toggles | low |
| 132 to 135 | decision | none | none | low | low | high | low | high |

int_chop toggles every 4 cycles and is low in the first 4 cycles of each phase, so it changes state 16 times a phase and is in the same state at both phase boundaries. The strobe rises on the edge that ends phase 2, and cmp_out is sampled on the edge that ends cycle 135, with cmp_clk still high. The next comparison starts on that same edge.

At each searched position the candidates are first compared in ascending order with the reference (X is the candidate, Y is index 54). A candidate whose answer is high is above the reference. The members are the candidates above the reference, or all candidates when none is above. The first member is the best so far, and every later member is compared with it (X is the member, Y is the best so far). Above the reference the member replaces the best when the answer is low, otherwise when the answer is high. A position with N candidates and M members therefore takes N + M - 1 comparisons, at most 11, and the whole search at most 99 (14,139 cycles or 452 us with the default wait).

sel of a position is all low from the first comparison of that position until the edge that ends its last comparison, which selects the result. Positions not yet searched keep their selection, candidate 0 after a reset. After the last comparison clk_en stays low for 32 more cycles while the bias recovers from the last selected source, then clk_en and cal_done rise on the same edge.

## Reset and start

rst_n and cal_start may come from any clock domain. rst_n clears two synchroniser flip-flops at once, and the second of them resets every other register asynchronously, so the outputs take their reset state within a flip-flop's reset delay of rst_n falling, at any point of a comparison. After rst_n rises, the synchroniser passes the release on the first and second rising edges of cal_clk, and the logic leaves its reset on the second. The release therefore reaches every state register on the same edge, which the flow times as a recovery and removal check.

cal_start passes two flip-flops of its own, which the internal reset clears. A cal_start sampled only on the first or second edge after the release is lost, and it must be sampled high on the third edge or later. A cal_start that is already high on the third edge counts as a rising edge and starts a search.

A rising edge of cal_start is found two cycles after it is first sampled, and an edge that is found during the wait, the search or the final settle is ignored. It is not held as a request. Because of the synchroniser, an edge first sampled on the last edge before cal_done rises, or later, starts a new search, and an earlier one is lost. A system that needs a second search raises cal_start again after cal_done has risen.

## Verification

| Bench | Command | Figure | Result |
|---|---|---|---|
| logic | rtl/tb/run_logic.sh (make logic) | failures | 0 |
| reset | rtl/tb/run_reset.sh (make reset-test) | unknown_outputs | 0 |
| flow | flow/run.sh (make flow) | setup_slack_ns, hold_slack_ns, violations | 12.680 ns, 0.0920 ns, 0 |
| whole circuit | signoff sim signoff/woosa.toml top --corner typical | errors | 0 |

The logic bench (rtl/tb/logic_tb.sv) runs the RTL in Icarus against a behavioural model of the search. The model writes the expected value of every output for every cycle from the sequence above and compares all of them on each rising edge, together with rules that hold whatever the model says: exactly one source on each line while int_en is high, no candidate selected while it is on a line, at most one candidate selected at each position, and clk_en low during every comparison. The comparator answers come from source currents (cmp_out is high when X is strictly larger) or, in the seeded-answer runs, from a bit sequence that no set of currents need produce. The model decides from the answers alone. cmp_out is driven unknown except from 4 ns after the strobe rises until 1 ns after it falls, so a decision sampled at any other time reads an unknown. The bench also checks the outputs on every edge while rst_n is low and while the release passes the synchroniser, where the model expects the reset state. Each parameter set runs hand-made cases (every candidate above the reference, none above, one equal to the reference, two equal candidates above and below, all equal), a reset in phase 2 of the second comparison followed by a search from the reset state, the start and reset cases below, and seeded runs from a xorshift generator with fixed seeds.

| Case | Stimulus | Outputs required |
|---|---|---|
| one-cycle start | cal_start high for exactly 32 ns, rising 5 ns after a cal_clk edge | a whole search, with cal_done low from edge 3 and the first comparison on edge WAIT_CYCLES + 3 |
| second start during a search | one-cycle pulses first sampled on edge 5 (the wait), on edge WAIT_CYCLES + 73 (the first comparison) and in the middle of the settle, then a level first sampled two edges before cal_done rises and held for WAIT_CYCLES + 8 cycles after it | the one search of the first pulse, then idle outputs with cal_done high and no further strobe |
| start on the last settle edge | a one-cycle pulse first sampled on the edge before cal_done rises | cal_done high for one cycle, then a second search that starts from the first one's selection |
| reset in a comparison | rst_n falls 7 ns after the edge that starts cycle 31 of the first comparison, a one-cycle start pulse while it is low, rst_n rises 9 ns after an edge, then a one-cycle pulse sampled only on the second edge after the release | the reset state 1 ns after rst_n falls and on every edge for 2 WAIT_CYCLES + 20 cycles after the release, no strobe, then a whole search from the reset state after a new one-cycle pulse |

| Set | POSITIONS | CANDIDATES | WAIT_CYCLES | Searches | Comparisons | Cycles |
|---|---|---|---|---|---|---|
| full_wait16 | 9'h1ff | 6'h3f | 16 | 28 | 2303 | 314,980 |
| full_wait640 | 9'h1ff | 6'h3f | 640 | 18 | 1493 | 218,622 |
| pair | 9'b000010000 | 6'b000011 | 32 | 24 | 61 | 10,312 |
| sparse | 9'b100100010 | 6'b101100 | 16 | 24 | 305 | 43,032 |

A search that a reset ends counts in the searches. The four sets take about 25 s together (make logic) and report no failure. The planted fault tests/faults/logic_keep_largest.patch makes the tournament keep the larger candidate above the reference as well, and the bench then reports 547,185 failures (patch -p1 in a copy, then rtl/tb/run_logic.sh).

The start and reset cases were also run against altered copies of the RTL, which are not kept. The bench reports failures for the earlier RTL without synchronisers, for a reset released through one flip-flop or taken straight from rst_n, for a synchronous reset, for an edge found during the wait that restarts it, for a start taken from the level of cal_start, and for an edge ignored in the first cycle after the settle.

The reset test (rtl/tb/reset_tb.sv) starts with every register unknown and runs two clock cycles with rst_n unknown. It then holds rst_n low for three cycles with cal_start and cmp_out driven, releases it and runs six more cycles, so that the logic runs four cycles after it leaves its reset. It counts the output bits that are x or z at the end of the reset and, at the worst of the six cycles, after it. It runs with both inputs low and both high at the default parameters, and with both high at the whole-circuit parameters. Each run first confirms that all 171 output bits are unknown at power-up, because a test that starts from known values proves nothing.

The whole-circuit run (benches/top.sp) releases rst_n at 10 ns and raises cal_start at 60 ns, so the logic leaves its reset on the cal_clk edge at 48 ns and samples cal_start first at 80 ns. Its first strobe came at 5.393 us and cal_done rose at 15.249 us after three comparisons in both mismatch samples at the typical corner, with no wrong decision, selection or code.

The older smoke bench (tests/cases/search_smoke_tb.sv, run by the pytest suite in tests/test_search.py) is kept beside these.

## Physical flow

flow/run.sh takes the RTL through the stock OpenROAD flow scripts on sky130hd with flow/config.mk, in build/flow, and then times the final database at both corners. Yosys reads the RTL through its built-in read_slang (SYNTH_HDL_FRONTEND = slang). The flow repairs at two corners (CORNERS = slow fast), the slow corner from sky130_fd_sc_hd__ss_n40C_1v60 and the fast corner from sky130_fd_sc_hd__ff_n40C_1v95, with a hold margin of 0.1 ns. The SDC (flow/woosa_search.sdc) clocks cal_clk at 32 ns with 0.2 ns of uncertainty, applies a 5% derate early and late, and constrains every input and output at 20% of the period against cal_clk, with a buf_2 driver on the inputs and 50 fF on the outputs. rst_n and cal_start reach only the first flip-flops of their synchronisers, so their input constraint is met with wide margin and has no other meaning. OpenSTA times the synchronised reset as recovery and removal checks, which the worst slack includes.

After the flow the script reads 6_final.odb with the flow's extracted 6_final.spef at both corners, reads the SDC again and reports the worst slack with OpenSTA. The route violations are those left by the last detailed route iteration, and the antenna violations come from check_antennas on the final database.

| Figure | Slow | Fast | Worst |
|---|---|---|---|
| setup slack | 12.680 ns | 21.930 ns | 12.680 ns |
| hold slack | 0.7283 ns | 0.0920 ns | 0.0920 ns |

Detailed routing left no violation and check_antennas found none. Synthesis gives 1018 cells (10,455 um2), and the placed design covers 42% of a 188 um square die. The run took 5.5 minutes on two threads, beside other jobs. The worst setup path runs from cmp_out to a cal_a register, and the worst hold path is a select register's own feedback at the fast corner. The worst recovery slack is 23.15 ns (rst_n to the reset synchroniser, slow corner) and the worst removal slack 0.33 ns (the synchronised reset to a cal_b register, fast corner).

The flow's own make lvs fails as installed, so it is not run, and the routed search logic has no LVS check.
