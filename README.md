# WOOSA

WOOSA is the feedback DAC of a continuous-time sigma-delta ADC for a receiver's baseband, on SKY130. It is a
15-cell thermometer current-steering DAC clocked at 250 MS/s, with 20 uA unit cells and 300 uA full scale.
The nine central cells, which carry nearly all of the signal at -23 dBFS, are each chosen at power-up from
six candidate sources by statistical element selection: an on-chip search integrates two sources against each
other, chopped and swapped so that the integrator's own mismatch cancels, and keeps for each position the
smallest candidate above a reference source, or the largest if none is above. Each source is two 40/20 um
devices in series under a cascode, and a buffer drives their common gate line from the bias mirror. The
search waits 640 calibration cycles (20.5 us) after cal_start, so that the bias has started. The datasheet
is `doc/datasheet.md`.

```
                 iref                      cal_clk rst_n cal_start            cal_done
                  |                                 |                              ^
             +----v-----+   vb, vc            +-----v--------------------------+   |
             |woosa_bias|-------------+       |  woosa_search (SystemVerilog)  |---+
             +----------+             |       +--+----------+-------------+----+
                                      |          | sel      | cal_a/cal_b | int_*, cmp_clk, clk_en
 clk --[dlclkp gate]--+               v          v          v             |
                      |   +---------------------------------------+       |
 d[1:15] --> 15 x woosa_latch --> 15 x woosa_steer <-- woosa_array|       |
                      |   |   54 candidates, 6 outer, 1 reference |       |
                      |   +-----------+-------------+-------------+       |
                      |   outp, outn  |   line_a    |   line_b            |
                      |       ^       v             v                     |
                      |       |   +-------------------------+   +-----------------+
                      |       |   | woosa_integrator        |-->| woosa_comparator|--> cmp_out
                      |       |   | 2 x 2 pF, chopped loads |P,Q| StrongARM, SR   |
                      |       |   +-------------------------+   +-----------------+
```

## Results

Figures from the clean-clone CI run of commit 93b80f6 (`bash .ci/run` in a fresh clone with an empty HOME,
8 cores, 2026-12-22), which passed in 927 s of wall time and 92.2 CPU-minutes (`doc/ci.md` gives each
bench's share: the whole-circuit run 35.9 minutes, the calibration bench 18.2, the model bench 17.4, settling
4.3, the flow 3.1, the fit bench 2.7, every other bench 2.1 or less). A second clean-clone run, of commit
3149845, gave the same figures in 1127 s and 115.9 CPU-minutes, every bench about a quarter slower. Its `signoff run signoff/woosa.toml`
ended SIGNOFF OPEN, with sqnr_loss the only binding row missed, which stands in `signoff/pending` as unmet
(`doc/noise.md`, and `doc/failures.rst` for the return-to-zero path that is not yet landed), and its three planted faults were caught. A third clean-clone run, of commit bc9b6ac, gave the same figures on a slower machine in 2255 s and 237.6 CPU-minutes, over CI's budget of 30 minutes and 120 CPU-minutes (`doc/ci.md`). The unit-source array is drawn and every
row simulates its extracted netlist (capacitance only). The other blocks are simulated from their schematics
with junction areas, and the core keeps estimated wire loads on the clock and the outputs, so signoff calls
every figure "met on the schematic". The kit's flip-flop and clock gate are simulated from the kit's netlists, which carry no junction areas or wiring capacitance, so the power figures and the delays through those cells leave that capacitance out. The corners are those of the limits plus slow_hot (ss, 1.71 V, 85 C).

| Row | Limit | Figure | Worst corner |
|---|---|---|---|
| function_typical | 0 errors | 0 in 2 samples | typical |
| function | 0 errors | 0 in 6 samples | every corner |
| cal_decision | 0 wrong | 0 in 30 samples, smallest margin 18.4 mV | slow_cold |
| cal_known_answer (project) | 0 | 0 in 30 samples | every corner |
| cal_stress_decision (project) | 0 wrong | 0, loads 600 nA apart, smallest margin 23.9 mV | typical |
| settling | 3 ns | 2.06 ns for the first step after the operating point (below the table) | |
| cm_sensitivity | 0.05 % | 0.0073 % | fast_hot |
| leakage | 4 nA | 0.34 nA | fast_hot |
| sqnr_loss (model) | 4 dB | 38.6 dB, unmet | slow_cold |
| model_agreement | 150 nA | 19.4 nA in 6 samples | slow_cold |
| power | 3.5 mW | 0.67 mW | typical |
| cmfb_stability | at least 60 deg | 78.2 deg | fast_hot |
| startup | 20 us | 3.76 us | slow_hot |
| logic_bench, logic_reset | 0, 0 | 0, 0 | |
| flow_setup_slack, flow_hold_slack | at least 0 ns | 12.68 ns (slow), 0.092 ns (fast) | |
| flow_violations | 0 | 0 | |
| bias_stability (project) | at least 60 deg | 81.1 deg | slow_cold |
| bias_kick (project) | 1 us | 0.52 us | slow_hot |
| unit_output_resistance (project) | at least 30 Mohm | 42.5 Mohm, small-signal at the lowest output | slow_hot |
| cell_error_before, cell_error_after (printed, model) | | 0.032 to 0.047 %, 0.016 to 0.022 % | |
| im3_loss (printed, model, limit 3 dB) | | 11.0 to 43.0 dB | slow_cold |
| sqnr_loss_static (printed, model) | | 7.3 to 38.6 dB | slow_cold |
| noise_limited_loss (printed, model) | | 13.2 to 15.1 dB | fast_hot |
| array_area (printed) | | 208,919 um2 (386.0 x 541.2 um) | |
| cal_noise (printed, .noise estimate) | | 6.08 mV, 3.49 nA at 3 sigma | fast_hot |

The settle testbench judges the first step after the operating point. A step that follows an earlier 15 to 0 step settles later, because each NAND stack of woosa_latch keeps on its internal node the level that the falling step left. At slow_cold and slow_hot it comes close to the 3 ns limit.

The model bench puts the SQNR loss of the selected cells alone at 1.0 to 1.3 dB. The units' thermal noise
(1.72 to 2.05 pA/rtHz a unit, a .noise estimate) costs 13.2 to 15.1 dB, which no 20 uA source in the headroom
can bring under 4 dB, and the switching cells' direction-dependent glitch charge costs up to 38.6 dB. The
planted faults were caught: a static chopper by cal_stress_decision, the kept largest candidate by
logic_bench, and a shortened unit cascode by unit_output_resistance (14.4 Mohm at fast_hot).

`signoff run signoff/woosa_array.toml` in the same run ended SIGNOFF PASS: the drawn array is clean in the
kit's KLayout deck and Magic's full rules, matches its schematic in LVS, and leaks 0.33 nA at fast_hot in its
own row. Its planted fault, two swapped gate lines, was caught by LVS. The array is a 7 x 9 grid with the
reference source in the centre slot, so a linear gradient leaves no shift between the selected and the outer
cells (`doc/layout.md`).

The fit bench compares the model's code currents, computed from the same inputs that the model bench takes
(cells with their node held at vcm less the switch's drop, the small-signal output resistance, the loads),
with a DC code sweep of the transistors in one draw (`doc/fit.md`). The bias buffer's random offset scales
every unit alike, so full scale carries a gain error of about 1.3 % at one sigma (`doc/bias.md`). Each
block's shortest testbench was also run at the crossings of the supply, temperature and passive ranges
(`doc/crossings.rst`), before this run's changes to the array and the benches.

## Use

The project needs the `signoff` command, the PDK under `PDK_ROOT`, ngspice 45 with its d_cosim code model,
Icarus Verilog, Yosys, Magic, OpenROAD with OpenROAD-flow-scripts under `FLOW_HOME`, and Python 3 with numpy,
scipy and pytest. `make plots` also needs matplotlib, which CI does not use.

```
make            # builds the stimulus, the logic and the array's GDS, then the whole-circuit run at typical
make test       # runs the tests, then signoff run on each configuration in signoff/
make layout     # the array's GDS from layout/woosa_array.tcl
make stress     # calibration with the integrator's load pair 600 nA apart (doc/stress.rst)
make sizing     # the unit-source sizing record (doc/sizing.md)
make crossings  # each block's shortest testbench at the crossings (doc/crossings.rst)
make logic      # the search logic against its behavioural model (doc/logic.md)
make reset-test # the search logic's reset test in Icarus
make flow       # the search logic through the stock OpenROAD flow at the slow and fast corners
make noise-attempts  # unit source designs in the unit's headroom and their SQNR loss (doc/noise.md)
make plots      # the datasheet's curves from the last signoff run (needs matplotlib)
```

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block; woosa_array is built from woosa_candidate, woosa_reference and woosa_unit, and woosa_core wires every block |
| layout/ | the Magic script that draws woosa_array, its make rules and the plot script of `doc/woosa_array.png` |
| rtl/ | the search logic, its d_cosim wrapper and the generator of the d_cosim hookup |
| benches/ | ngspice testbenches, `measure.py` (their measurement code), `stimulus.py` (which writes the instance lines, control ties, code sequences and the sizing deck), `crossings.toml`, and the command benches `model_bench.py` and `fit.py`, which run their decks through `spice_deck.py` |
| model/ | the Python model of the loop: the modulator, the array and its search rule, the DAC's loaded levels, glitch charge and noise (`predict.py`), the static transfer of the fit bench, the sizing estimate and the noise attempts |
| flow/ | the OpenROAD flow configuration, constraints and script of the search logic |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests; inputs written here are in tests/cases/, planted faults in tests/faults/ |
| doc/ | the datasheet and its curves (`plots.py` writes the PNG files from a signoff run), design notes, the design review table and the notes on design failures |

## Ports of woosa_core

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| iref | input | 20 uA reference current into the bias |
| clk | input | 250 MHz conversion clock |
| d1 to d15 | input | thermometer code; cell k steers to outp while dk is high |
| outp, outn | output | current outputs, loaded by 100 ohm to a held 0.9 V and 1 pF each |
| sel0 to sel53, cala0 to cala54, calb0 to calb54 | input | select and calibration switches from woosa_search; index 54 is the reference |
| clk_en | input | conversion clock enable, low during the search |
| int_en, int_rst, int_swap, int_chop, cmp_clk | input | integrator enable, reset, line crossing, load chopper, comparator strobe |
| cmp_out | output | high when source X (on line A in phase 1) sank more current than source Y |
