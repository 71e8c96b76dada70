# WOOSA datasheet

## Description

WOOSA is the feedback DAC of a continuous-time sigma-delta ADC on SKY130. It is a 15-cell thermometer current-steering DAC clocked at 250 MS/s, with 20 uA unit cells and 300 uA full scale. Each cell is an NMOS cascode source whose current a switch pair steers to outp or outn. At code n, cells 1 to n sink their current from outp and the others from outn.

The nine central cells (4 to 12), which carry nearly all of the signal at -23 dBFS, are chosen at power-up by statistical element selection. Each of them has six candidate sources. An on-chip search integrates two sources against each other on a capacitor pair, chopped and swapped so that the integrator's own mismatch cancels, and keeps for each position the smallest candidate above a reference source, or the largest if none is above. The six outer cells are fixed. Each source is two 40/20 um nfet_01v8 devices in series under a 16/0.5 um cascode, and a buffer in the bias drives their common gate line.

## Block diagram

```
                       cal_clk   rst_n   cal_start                                  cal_done
                          |        |         |                                          ^
          +---------------v--------v---------v------------------------------------------+---+
          |                                  woosa_search                                   |
          +---+--------------+---------------+--------------------+-------------+-------^---+
              | clk_en       | sel0..53      | cala0..54          | int_en,     | cmp_  | cmp_
              |              |               | calb0..54          | int_rst,    | clk   | out
              |              |               |                    | int_swap,   |       |
              |              |               |                    | int_chop    |       |
     +--------|--------------|---------------|--------------------|-------------|-------|------+
     |        v              v               v                    v             |       |      |
clk ----> dlclkp_4     +--------------------------------+  +-----------------+  |       |      |
     |        | gclk   |          woosa_array           |  | woosa_integrator|  |       |      |
     |        v        | 54 woosa_candidate             |  | 2 x 2 pF, CMFB, |  |       |      |
d1..d15 -> woosa_latch | 6 woosa_unit (outer cells)     |  | chopped loads   |  |       |      |
     |       x 15      | 1 woosa_reference              |  |                 |  |       |      |
     |        | qp, qn |                                |  +--^-----^-----+--+  |       |      |
     |        |        +---+------------+-------+-------+     |     |     |p, q |       |      |
     |        v            | c1..c15    |line_a |line_b       |     |     |     |       |      |
     |   woosa_steer <-----+            |       |             |     |     v     v       |      |
     |      x 15                        +-------|-------------+     |  +----------------+-+    |
     |     |      |                             +-------------------+  | woosa_comparator |    |
     |     |      |                                                    | StrongARM, SR    |    |
     |     |      |   woosa_bias -- vb, vc --> array, integrator       +------------------+    |
     |     |      |       ^                                                                    |
     +-----|------|-------|--------------------------------------------------------------------+
           v      v       |                                                           woosa_core
         outp   outn    iref
```

| Block | Function |
|---|---|
| woosa_bias | copies the gate voltage at which a unit sinks iref onto vb through a buffer, and makes the cascode gate line vc from a replica stack |
| woosa_array | 54 candidates, six outer units and the reference on shared vb and vc, with the select and calibration switches |
| woosa_candidate | one unit with its select switch to the cell node and its two calibration switches to line_a and line_b |
| woosa_reference | one unit with its two calibration switches and no select switch |
| woosa_unit | two 40/20 um source devices in series under a 16/0.5 um cascode |
| woosa_steer | nfet switch pair (2/0.15 um) from a cell node to outp and outn |
| woosa_latch | kit flip-flop and cross-coupled NAND drivers that retime one bit and do not pull both switch gates low at once |
| woosa_integrator | 2 pF per side on P and Q, chopped PMOS cascode load pair, common-mode feedback, reset and line crossing |
| woosa_comparator | StrongARM latch and NAND SR latch, read as inp = Q and inn = P |
| woosa_core | the analog top, which wires the blocks above and the kit clock gate sky130_fd_sc_hd__dlclkp_4 |
| woosa_search | SystemVerilog search logic and select register, clocked by cal_clk, synthesised for sky130hd |

## Ports

### woosa_core

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| iref | input | 20 uA reference current into the pin, which sits at vb (about 0.94 V) |
| clk | input | 250 MHz conversion clock |
| d1 to d15 | input | thermometer code, cell k steers to outp while dk is high |
| outp, outn | output | current outputs, each sinking the current of its cells from the loop filter |
| sel0 to sel53 | input | select switch of candidate p*6 + c, position p (cell p + 4), candidate c |
| cala0 to cala54, calb0 to calb54 | input | calibration switches to line_a and line_b, index 54 is the reference |
| clk_en | input | enable of the conversion clock gate, low stops the latches |
| int_en | input | integrator enable, low stops its loads and bias and clamps both lines to vss |
| int_rst | input | high connects P and Q to the reset level and to each other |
| int_swap | input | low connects line_a to P and line_b to Q, high crosses them |
| int_chop | input | low puts load 1 on the line_a cascode, high crosses the loads |
| cmp_clk | input | comparator strobe, high evaluates |
| cmp_out | output | high when source X (on line_a in phase 1) sank more current than source Y, held until the next strobe |

The thermometer bits are sampled on the rising edge of the gated clock, which lags clk by about 313 ps at slow_hot (Conversion path, Settling). The conversion testbenches change d at the falling edge of clk, and no other timing of d was simulated.

### woosa_search

| Port | Direction | Width | Description |
|---|---|---|---|
| cal_clk | input | 1 | calibration clock, 31.25 MHz |
| rst_n | input | 1 | reset, active low, asserted asynchronously and released through an internal two-flop synchroniser |
| cal_start | input | 1 | a rising edge starts a search when the logic is idle, synchronised internally |
| cmp_out | input | 1 | comparator decision from woosa_core |
| sel | output | 54 | select switches |
| cal_a, cal_b | output | 55 | calibration switches, index 54 is the reference |
| clk_en | output | 1 | conversion clock enable, low from the first comparison until cal_done rises |
| int_en, int_rst, int_swap, int_chop | output | 1 | integrator controls |
| cmp_clk | output | 1 | comparator strobe |
| cal_done | output | 1 | high once a search has finished, low from the next start |

Every output is a register. Reset selects candidate 0 at every position, opens every calibration switch, sets clk_en high and every other output low.

| Parameter | Default | Description |
|---|---|---|
| POSITIONS | 9'h1ff | positions that are searched |
| CANDIDATES | 6'h3f | candidates that take part at each searched position |
| WAIT_CYCLES | 640 | cycles from the detected start to the first comparison, 1 to 1024 |

The default wait covers the 20 us that the startup row allows the bias. Only a system that starts the search from a settled bias may shorten it.

### Connection

| woosa_search | woosa_core |
|---|---|
| sel[0] to sel[53] | sel0 to sel53 |
| cal_a[0] to cal_a[54] | cala0 to cala54 |
| cal_b[0] to cal_b[54] | calb0 to calb54 |
| clk_en, int_en, int_rst, int_swap, int_chop, cmp_clk | the ports of the same name |
| cmp_out (input) | cmp_out (output) |

The system provides vdd, iref, clk and d1 to d15 to the core, terminates outp and outn in the loop filter, and provides cal_clk, rst_n and cal_start to the search logic, which returns cal_done.

cal_start and rst_n may come from any clock domain. rst_n resets the logic at once, and the logic leaves its reset on the second rising edge of cal_clk after rst_n rises. cal_start passes a two-flop synchroniser, so it must be sampled high no earlier than the third edge after the release. A rising edge of cal_start that the logic finds during the wait, the search or the final settle is ignored and not stored. Only an edge first sampled on the last cal_clk edge before cal_done rises, or later, starts a new search. cmp_out needs no synchroniser, because the strobe comes from cal_clk and the decision is sampled four cycles after it.

## Operating conditions

| Quantity | Value |
|---|---|
| supply vdd | 1.71 to 1.89 V |
| temperature | -40 to 85 C |
| reference current iref | 20 uA |
| conversion clock clk | 250 MHz |
| calibration clock cal_clk | 31.25 MHz (32 ns) |
| output load | 100 ohm of res_generic_po to a held vcm and 1 pF to vss, on each output |
| output common mode vcm | 0.9 V, 0.8 to 1.0 V |

The rows hold with vcm at 0.9 V. At 1.0 V a 0 to 15 step that follows an earlier 15 to 0 step fails the 3 ns settling limit at slow_hot.

The start-up testbench ramps the supply and the reference together over 1 us. A reference that is present before the supply was not simulated.

Each row is simulated at those of the corners below that its limit names, with vcm at 0.9 V. slow_hot is a corner of the project's sign-off configuration for every row that has no corner list of its own, because the settling row was once missed there.

| Corner | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.8 V | 27 C | nominal |
| slow_cold | ss | 1.71 V | -40 C | high |
| fast_hot | ff | 1.89 V | 85 C | low |
| slow_hot | ss | 1.71 V | 85 C | high |

Each block's shortest testbench was also run once, outside CI, at the remaining crossings of the ranges, with the array extracted and no mismatch (Crossings of the specification's ranges). The whole-circuit testbench was not run there.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| fast_hot_low_supply | ff | 1.71 V | 85 C | low |
| fast_cold | ff | 1.89 V | -40 C | low |
| slow_low_passives | ss | 1.71 V | -40 C | low |
| fast_high_passives | ff | 1.89 V | 85 C | high |

## Calibration

### Start

cal_start is sampled on the rising edge of cal_clk and passes a second synchroniser stage, and its rising edge is detected one cycle later. Counting the first edge that samples cal_start high as edge 1, cal_done falls on edge 3 and the first comparison starts on edge WAIT_CYCLES + 3. With the default of 640 cycles the wait is 20.5 us, which lets the bias start after power-up.

### One comparison

A comparison takes 136 cycles (4.35 us), counted from the edge that starts it.

| Cycles | Interval | line_a | line_b | int_en | int_rst | int_swap | int_chop | cmp_clk |
|---|---|---|---|---|---|---|---|---|
| 0 to 3 | reset | X | Y | high | high | low | low | low |
| 4 to 67 | phase 1 | X | Y | high | low | low | toggles | low |
| 68 to 131 | phase 2 | Y | X | high | low | high | toggles | low |
| 132 to 135 | decision | none | none | low | low | high | low | high |

In phase 2 the calibration switches move each source to the other line and int_swap crosses the lines at the capacitors. X stays on P and Y on Q while the lines and the load cascodes change sides. int_chop toggles every 4 cycles and is low in the first 4 cycles of each phase. The load pair therefore changes places 16 times a phase and is in the same state at both phase boundaries. Its mismatch cancels within each phase, and the mismatch of the cascodes, which stay with the lines, cancels between the phases. The comparator offset is not cancelled.

The strobe rises on the edge that ends phase 2. On that edge the sources leave the lines and the loads stop, and P and Q hold for the comparator. cmp_out is sampled on the edge that ends cycle 135, with cmp_clk still high, and the next comparison starts on that edge.

### Search rule

At each searched position the candidates are first compared in ascending order with the reference (X is the candidate, Y the reference). A candidate whose answer is high is above the reference. The members are the candidates above the reference, or all candidates when none is above. The first member is the best so far, and every later member is compared with it (X is the member, Y the best so far). When the members are above the reference, a member replaces the best if the answer is low, which keeps the smallest. Otherwise a member replaces the best if the answer is high, which keeps the largest.

A position with N candidates and M members takes N + M - 1 comparisons, at most 11. The whole search takes at most 99 comparisons, or 14,139 cycles (452 us) from the start with the default wait (Search logic, Sequence).

### Converter during the search

Reset selects candidate 0 at every position, and a position keeps it until it is searched, so the DAC converts before calibration. clk_en stays high during the wait, and the converter runs on the selection it has.

clk_en falls for the first comparison, the clock gate stops the latches, and they hold the last code. The six selects of a position are all low from its first comparison until the edge that ends its last one, which selects the result, and that position's cell carries no current meanwhile. The outputs are therefore not valid for the loop from the first comparison until cal_done rises. After the last comparison clk_en stays low for 32 more cycles (1.02 us) while the bias recovers from the drain of the last selected source. clk_en and cal_done then rise on the same edge.

The selection holds until the next search or the next reset. A reset returns every position to candidate 0 and clears cal_done.

## Results

Every figure in this section is from the clean-clone CI run of commit 93b80f6 (`bash .ci/run` in a fresh
clone with an empty HOME, 2026-12-22), called the CI run below, whose `signoff run signoff/woosa.toml` ended
SIGNOFF OPEN with sqnr_loss the only binding row missed. Source says what was simulated: "schematic" means the
blocks' schematics with junction areas, the kit's flip-flop and clock gate from the kit's netlists, which
carry none (Verification and limitations), and the drawn array extracted (capacitance only), "model" means the
loop model driven by figures that the model bench simulated in the same way at that corner and sample. Rows
with samples give the worst sample.

| Row | Limit | Figure | Worst corner | Source |
|---|---|---|---|---|
| function_typical | 0 errors | 0 (2 samples) | typical | schematic, search RTL through d_cosim |
| function | 0 errors | 0 (6 samples) | every corner | schematic, search RTL through d_cosim |
| cal_decision | 0 wrong | 0 (30 samples), smallest margin 18.4 mV | slow_cold | schematic |
| settling | 3 ns | 2.06 ns for the first step after the operating point (below the table) | | schematic |
| cm_sensitivity | 0.05 % | 0.0073 % | fast_hot | schematic |
| leakage | 4 nA | 0.34 nA | fast_hot | schematic |
| sqnr_loss | 4 dB | 38.6 dB, unmet (15.4 to 38.6 dB over the samples) | slow_cold | model |
| model_agreement | 150 nA | 19.4 nA (6 samples) | slow_cold | schematic against model |
| power | 3.5 mW | 0.67 mW | typical | schematic |
| cmfb_stability | at least 60 deg | 78.2 deg | fast_hot | schematic |
| startup | 20 us | 3.76 us | slow_hot | schematic |
| logic_bench | 0 failures | 0 | | RTL in Icarus |
| logic_reset | 0 unknown outputs | 0 | | RTL in Icarus |
| flow_setup_slack | at least 0 ns | 12.68 ns | slow | routed netlist, OpenSTA, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.092 ns | fast | routed netlist, OpenSTA, 5 % derate |
| flow_violations | 0 | 0 | | routed search logic |
| cal_known_answer (project) | 0 | 0 (30 samples) | every corner | schematic |
| cal_stress_decision (project) | 0 wrong | 0, loads 600 nA apart | typical | schematic |
| bias_stability (project) | at least 60 deg | 81.1 deg | slow_cold | schematic |
| bias_kick (project) | 1 us | 0.52 us | slow_hot | schematic |
| unit_output_resistance (project) | at least 30 Mohm | 42.5 Mohm, small-signal at the lowest output | slow_hot | schematic, array extracted |

The settle testbench judges the first step after the operating point. A step that follows an earlier 15 to 0 step settles later, because each NAND stack of woosa_latch keeps on its internal node the level that the falling step left. At slow_cold and slow_hot it comes close to the 3 ns limit.

Printed rows, which gate nothing:

| Row | Figure at typical | slow_cold | fast_hot | Source |
|---|---|---|---|---|
| im3_loss (limit 3 dB) | 11.0 to 37.8 dB | 28.6 to 43.0 dB | 15.9 to 27.9 dB | model |
| im3_loss_unselected | 11.4 to 37.8 dB | 28.4 to 43.0 dB | 16.1 to 28.0 dB | model |
| cell_error_before | 0.037 to 0.038 % | 0.046 to 0.047 % | 0.032 to 0.033 % | schematic, array extracted |
| cell_error_after | 0.018 % | 0.021 to 0.022 % | 0.016 % | model |
| sqnr_loss_static (project) | 7.3 to 33.5 dB | 24.6 to 38.6 dB | 11.8 to 23.7 dB | model |
| noise_limited_loss (project) | 14.0 to 14.6 dB | 13.2 to 14.0 dB | 14.6 to 15.1 dB | model |
| cal_noise (project) | 5.28 mV | 4.54 mV | 6.08 mV | .noise estimate |
| cal_noise_current (project) | 3.35 nA | 3.18 nA | 3.49 nA | .noise estimate |
| array_area | 208,919 um2 | | | layout |

The output resistance row is the small-signal figure of the array testbench, with each cell through its own
steering switch and the common output at the lowest output (vcm 100 mV low, full scale in 122 ohm): 74.1,
157.7, 50.1 and 42.5 Mohm at typical, slow_cold, fast_hot and slow_hot. The model takes the same figure. The
drawn array is also judged on its own by `signoff run signoff/woosa_array.toml`, which in the CI run ended
SIGNOFF PASS: clean in the kit's KLayout deck and Magic's full rules, an LVS match against its schematic, and
0.33 nA in the array_leakage row at fast_hot. The sqnr_loss row stands in the pending list as unmet
(Noise, Error budget).

## Area

The unit-source array is the only drawn block. Its bounding box is 386.0 um by 541.2 um, or 0.209 mm2, which the CI run printed as array_area (208,919 um2). It holds 63 slots in a 7 x 9 grid with the reference in the centre slot and every other slot point-symmetric to a slot of the same cell, inside a ring of guard devices (Unit-source array layout).

The bias, the latches, the switch pairs, the clock gate, the integrator and the comparator are not drawn yet. The area of the macro is therefore not known. The search logic went through the stock OpenROAD flow on its own (`make flow`), where synthesis gave 1018 cells (10,455 um2) placed at 42 % of a 188 um square die (Search logic, Physical flow).

## Power

The power is the average over random codes at 250 MS/s of the power from vdd plus the power that the outputs take from their loads. The reference current is not counted. The kit's flip-flop and clock gate are simulated from the kit's netlists, which carry no junction areas or wiring capacitance, so the power figures and the delays through those cells leave that capacitance out. power.mw of `signoff sim benches/crossings.toml power --corner CORNER` (Conversion path, Results), on the schematics with the extracted array:

| Corner | Power |
|---|---|
| typical | 0.669 mW |
| slow_cold | 0.618 mW |
| fast_hot | 0.737 mW |
| slow_hot | 0.637 mW |

The parts known from the block testbenches:

| Part | Figure | Source |
|---|---|---|
| supply part of the total | 0.406 mW | supply_mw of the power bench in the CI run, typical |
| output part of the total | 0.263 mW | outputs_mw of the same run |
| bias, from vdd, besides the reference | 96 uA (0.17 mW) at typical, 92 to 99 uA at the other corners | bias_supply_ua of `signoff sim signoff/woosa.toml bias --corner CORNER` (Bias, Sizes) |
| integrator and comparator in conversion (int_en and cmp_clk low) | 5 nA at tt, 0.79 uA (1.5 uW) at ff, 1.89 V, 85 C | an earlier scratch deck, not taken again with the present blocks |
| integrator while integrating, calibration only | 89 uA, including the 40 uA that reaches the two sources | the same scratch deck |

## Noise

ngspice has no periodic noise analysis and its devices are silent in transient, so every noise figure here is an estimate from .noise.

The decision noise of one comparison comes from the cal_noise testbench, which holds the calibration path in phase 1 and weights the noise of each group of devices by its chopped and swapped window over both phases. The comparator's part is a hand estimate of its input pair's thermal noise during evaluation. Printed rows cal_noise and cal_noise_current of the CI run, 3 sigma (Difference integrator and comparator, Decision noise):

| Corner | At P - Q | As a source current difference |
|---|---|---|
| typical | 5.28 mV | 3.35 nA |
| slow_cold | 4.54 mV | 3.18 nA |
| fast_hot | 6.08 mV | 3.49 nA |
| slow_hot | 4.96 mV | 3.47 nA |

The output current noise of the DAC is estimated by the dac_noise testbench (.noise on the bias, the drawn
array and the fifteen steering pairs at code 8, loads left out) and checked by the unit_noise testbench,
which reads one unit's drain current alone (Output noise and the SQNR loss). The model bench takes the same
estimate at every corner and sample. Densities are rms over 10 kHz to 10 MHz.

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| one unit's current noise | 1.90 pA/rtHz | 1.72 pA/rtHz | 2.04 pA/rtHz |
| gain noise from the bias line, with mismatch | 0.03 to 0.10 ppm/rtHz | 0.03 to 0.11 ppm/rtHz | 0.03 to 0.10 ppm/rtHz |
| I_p - I_n at code 8, 10 Hz to 10 MHz | 23.5 nA rms | 21.5 nA rms | 25.3 nA rms |
| loss of the SQNR from this noise alone (model, median) | 14.0 to 14.6 dB | 13.2 to 14.0 dB | 14.6 to 15.1 dB |

The unit densities and the in-band totals are from `signoff sim signoff/woosa.toml dac_noise --corner
CORNER --samples 0`. The gain noise and the losses are from the model bench in the CI run. The fifteen
units' noise adds in power at every code, so the in-band SNR of a -23 dBFS tone (15.0 uA rms) is limited to
about 56 dB, against the ideal loop's 70.0 dB. A 20 uA source cannot be quieter than 4kT I / V for the
voltage V that it spends, about 0.74 pA/rtHz with the 0.6 V that the lowest output leaves, and the model
still gives 8.8 dB of loss for such a source at typical.

## Error budget

The budget follows the model bench's runs in the CI run: the unit sigma that the array's mismatch run
measured, the sigma of the nine selected currents that the search rule leaves in the model (with the
comparison's measured offset and .noise decision noise), and the 99th-percentile SQNR loss over 1000 draws
with the cells' errors and the output resistance alone, with the glitch charge added, with the output noise
alone, and with all of them, which is the sqnr_loss row. The direction-dependent glitch is half the sum of the
error charges of a cell's step up and step down, measured on cell 8 of each sample. The losses are from
`python3 model/budget.py build/signoff/woosa/spec` on the CI run's folder, which runs the model again on each
run's figures and gave the CI run's own sqnr_loss within 0.06 dB.

| Run | Unit sigma | After selection | Glitch, direction-dependent | Cells alone | With glitch | Noise alone | All |
|---|---|---|---|---|---|---|---|
| typical sample 1 | 0.0376 % | 0.0179 % | -0.18 fC | 1.11 dB | 8.57 dB | 14.60 dB | 15.79 dB |
| typical sample 2 | 0.0382 % | 0.0180 % | 0.15 fC | 1.19 dB | 7.24 dB | 14.30 dB | 15.31 dB |
| typical sample 3 | 0.0373 % | 0.0177 % | -3.75 fC | 1.11 dB | 33.52 dB | 13.98 dB | 33.59 dB |
| slow_cold sample 1 | 0.0463 % | 0.0216 % | 1.30 fC | 1.32 dB | 24.58 dB | 14.02 dB | 24.93 dB |
| slow_cold sample 2 | 0.0468 % | 0.0218 % | 2.21 fC | 1.32 dB | 29.13 dB | 13.64 dB | 29.23 dB |
| slow_cold sample 3 | 0.0461 % | 0.0214 % | -6.72 fC | 1.23 dB | 38.61 dB | 13.18 dB | 38.64 dB |
| fast_hot sample 1 | 0.0327 % | 0.0160 % | -0.29 fC | 1.04 dB | 11.91 dB | 15.11 dB | 17.04 dB |
| fast_hot sample 2 | 0.0330 % | 0.0159 % | -0.38 fC | 1.02 dB | 14.03 dB | 14.88 dB | 17.63 dB |
| fast_hot sample 3 | 0.0324 % | 0.0157 % | -1.21 fC | 1.02 dB | 23.76 dB | 14.61 dB | 24.26 dB |

The selection halves the central cells' spread, and the cells alone cost 1.0 to 1.3 dB. The inter-symbol
error of the switching cells and the units' thermal noise each cost far more than the 4 dB of the
specification. The glitch part depends on the mismatch of each chip's latches and switches, and its
direction-dependent charge takes either sign from sample to sample. The noise part is the bound of the 300 uA
full scale at 1.71 V (Noise). Three source designs in the unit's headroom were tried against the noise
(Output noise and the SQNR loss, Attempts), and none came near the row. The switching charge, which costs most
of the loss, has not been removed on a landed path, so the row stands in the pending list as unmet with its
best figure.

## Curves

The curves are written by `python3 doc/plots.py build/signoff/woosa` (`make plots`) from the sign-off run of
commit 6dccc62 (`signoff run signoff/woosa.toml`, 2026-12-22), before the array was redrawn and the output
resistance taken small-signal. They were not drawn again from the CI run, whose machine has no matplotlib.
The settling and full-scale curves are that run's waveforms and figures. The model curves run the loop model
again on the figures that the model bench printed at typical in its first sample (unit sigma 0.0446 %,
glitch charges -2.29 and 4.12 fC, unit noise 1.90 pA/rtHz), over 1000 draws each.

![Settling of the 0 to 15 step](settling.png)

Differential output current of the settle bench for the step from code 0 to 15 at each corner, the first
step after the operating point, with the clock edge at 10 ns.

![Full scale against vcm](full_scale_vs_vcm.png)

Full scale of the cm bench with the held output common mode at 0.8, 0.9 and 1.0 V.

![Spectrum with and without selection](spectrum.png)

Output spectrum of the draw at the 99th percentile of the loss without selection, of 200 draws, and of the
same chip with selection, with the cells' errors and output resistance alone (no glitch charge, no noise).
The dashed line is the band edge.

![SQNR loss against unit sigma](loss_vs_sigma.png)

99th-percentile loss against the unit sigma, with all errors, without the thermal noise, with the cell errors
alone, and with all errors and no selection. The dashed line is the specification's 4 dB.

![SQNR loss against out-of-band gain](loss_vs_gain.png)

The same losses against the out-of-band gain of the noise transfer function, from 2.0 to 3.0. A higher gain
makes the quantizer switch more cells a period, so the glitch term grows with it.

![Drawn array](woosa_array.png)

The drawn unit-source array, 386 x 541 um (Unit-source array layout).

## Verification and limitations

The drawn array is simulated from its extracted netlist (capacitance only) in every row. `signoff run signoff/woosa_array.toml` found it clean in the kit's KLayout deck and Magic's full rules and matched it to its schematic in LVS. The other analog blocks are simulated from their schematics with junction areas, and woosa_core keeps estimated wire loads of 50 fF on the gated clock and 100 fF on each output. The kit's flip-flop and clock gate are simulated from the kit's netlists, which carry no junction areas or wiring capacitance, so the power figures and the delays through those cells leave that capacitance out. The figures are therefore met on the schematic for all blocks but the array. The search logic runs as RTL in Icarus, against a behavioural model in its own testbench and through d_cosim in the whole-circuit run. Its routed netlist is timed by OpenSTA and not simulated.

The whole-circuit run searches two candidates at one position (POSITIONS = 9'b000010000, CANDIDATES = 6'b000011, WAIT_CYCLES = 32) and then runs a code sequence. In the CI run every unit was within 0.0063 % of its settled current when cal_done rose, and no code after cal_done was more than 0.13 uA from the sum of its cells, over 41 codes a run. The full 99-comparison search has been simulated only as RTL.

The following points are open:

- The bias buffer's random offset scales every unit alike, which gives full scale a gain error of about 1.3 % at one sigma. Five mismatch samples at typical gave an offset sigma of 2.6 mV and unit currents from 19.76 to 20.39 uA (`signoff sim signoff/woosa.toml bias --corner typical --samples 5`, Bias, Mismatch).
- The decision noise is above its budget of 5 mV at 3 sigma at typical and fast_hot (WOOSA architecture, Budgets). The 20 nA decisions of the cal_decision row keep their margin, but the 5 nA resolution aimed at in WOOSA architecture, Calibration, is not reached.
- The comparator offset is not cancelled by the chopping or the swap. A mismatch run outside the project's testbenches gave 6.2 mV at 3 sigma at tt, about 5 nA at the extracted array's 1.24 mV per nA.
- The crossing, clamp and chopper gaps of the integrator were taken with an earlier scratch deck and not again with the present blocks.
- Only the unit-source array is drawn. The other blocks have no layout, no extraction and no LVS.
- The flow's make lvs fails as installed and was not run. The routed search logic has no LVS check.
- The sqnr_loss row is unmet and stands in the pending list. The units' thermal noise alone
  costs 13.2 to 15.1 dB, and the direction-dependent glitch charge of the switching cells 7.2 to 38.6 dB
  (Error budget). The glitch part needs data-independent switching, which is not built.
- The model takes the glitch charge of one cell (cell 8) for every cell of a draw, and its noise as white at
  the in-band density. The direction-dependent charge is the cell node's shift between the two sides (5 to
  8 mV with mismatch) on about 190 fF (Output noise and the SQNR loss, Inter-symbol error). In the CI run its
  direction-dependent part took either sign over the nine samples (-6.72 to 2.21 fC).
- The calibration path's .noise estimate in the model bench is taken on the nominal models, because with
  mismatch its operating point holds the integrator against a rail.
