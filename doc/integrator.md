# Difference integrator and comparator

The calibration compares two unit sources by integrating the difference of their currents on a capacitor pair and deciding the sign of the result. woosa_integrator holds the capacitors, a chopped PMOS load pair with its common-mode feedback, the reset and the line crossing. woosa_comparator is a StrongARM latch followed by a NAND SR latch. In woosa_core the comparator reads inp = q and inn = p, so cmp_out is high when source X sank more current than source Y.

## Integrator

### Integration

Each of P and Q carries 2 pF of cap_mim_m3_1 to vss (two 22.21 um squares per side). Source X sinks about 20 uA from one calibration line and source Y from the other. A PMOS cascode load of about 20 uA feeds each line, so a line carries only the difference between its load and its source, and that difference reaches P or Q through the crossing switches. With int_swap low, line_a is connected to P and line_b to Q. With int_swap high the lines are crossed, so X stays on P when the array moves it to line_b for the second phase.

The two load devices are chopped between the two cascodes by four PMOS switches. With int_chop low load 1 feeds the line_a cascode and load 2 the line_b cascode, and with int_chop high the pair is crossed. The chopper sits between the load devices and the cascodes, at about 1.4 V, where a pfet_01v8 switch has enough overdrive (the pfet threshold of this kit is 1.0 to 1.17 V). Both cascode sources sit at one voltage, so the chopper moves no charge between P and Q. A chopper at P and Q would instead carry its switch and drain capacitance across the differential at every transition, which acts as a resistor between P and Q. The cascodes stay with the lines, so their mismatch reverses at the line swap and cancels between the two phases.

### Common-mode target and feedback

The target (node rref) is the source of an nfet follower with its gate and drain at vdd, biased at 5 uA. It is a replica of the nfet switches, so it sits one switch gate voltage below vdd and the reset and crossing switches conduct at every corner. It moves from 0.78 V (ss, 1.71 V, -40 C) to 1.10 V (ff, 1.89 V, 85 C). A second follower of the same size (node rrst) is the reset level, so that the feedback still regulates during reset instead of seeing P and Q equal to its own reference.

Two nfet pairs sense P and Q against rref. Their reference-side drains share the diode-connected PMOS on cm_out, which carries 15 uA of standing current and mirrors 1:1 into the loads through cm_in. A rise of P and Q steers tail current away from the diode and turns the loads down. The standing current keeps the cm_out pole well above the 3 to 4 MHz unity-gain frequency set by the 2 pF capacitors. Nothing resistive loads P and Q.

### Reset, hold and idle

While int_rst is high, P and Q are connected to rrst and to each other. The direct P to Q switch keeps the load mismatch from building a differential across the two reset switches. When int_en falls, the crossing switches open, the chopper opens, the loads and every bias branch are switched off, and the lines are clamped to vss. P and Q then hold for the comparator. The block draws only leakage while int_en is low.

The crossing switches, the line clamps and the chopper are driven break-before-make by cross-coupled NOR gates with delay inverters. The straight, crossed and clamp states are three phases of one generator, so a line is never connected to a capacitor and to vss at once. The gap is about 1 ns for the crossing and the clamp, and about 0.2 ns for the chopper.

### Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| vb | input | gate bias of the unit sources, at which an nfet_01v8 of 40/20 um sinks 20 uA, and the source of every bias in the block |
| line_a, line_b | inout | calibration lines, clamped to vss while int_en is low |
| p, q | output | capacitor nodes, p carries source X |
| int_en | input | enable, low stops the loads and the bias and clamps the lines |
| int_rst | input | high connects P and Q to the reset level and to each other |
| int_swap | input | low connects line_a to P and line_b to Q, high crosses them |
| int_chop | input | low puts load 1 on the line_a cascode, high crosses the loads |
| cm_out | output | common-mode feedback output, joined to cm_in at the level above |
| cm_in | input | gates of the load pair |

### Sizes

| Device | Size (W/L, um) | Reason |
|---|---|---|
| loads xml1, xml2 and feedback diode xmco | 20/2 | 20 uA at about 0.22 V vdsat, 40 um2 for matching |
| cascodes xmka, xmkb | 20/0.5 | low vdsat |
| chopper switches xmh1 to xmh4 | 6/0.15 pfet | about 1.5 kohm at 1.4 V |
| feedback pairs xms1 to xms4 | 30/0.5 | weak inversion, for tail headroom at ss and -40 C |
| tails and nfet mirrors | 10/1 at 5 uA | low vdsat, bias up within 60 ns of int_en |
| target followers xmrf, xmrr | 1/0.15 at 5 uA | replica of the switches |
| crossing switches xmx1 to xmx4 | 2/0.15 | carry only the load and source difference |
| reset switches xmr1, xmr2 and equalizer xmr3 | 4/0.15 and 8/0.15 | a few ns with the capacitors |
| line clamps | 1/0.5 | low leakage while off |
| capacitors | 2 x 22.21 x 22.21 um per side | 2 pF at 2 fF/um2 |

## Comparator

The StrongARM latch precharges while clk is low and evaluates on the rising edge. The input pair is 8/1 um (8 um2 each). Its outputs drive inverter pairs before the NAND SR latch, so the latch does not load one side more than the other. The gate capacitance of a NAND input depends on the stored state, and loading the StrongARM nodes with it directly gave an offset of several mV that followed the last decision. The SR latch holds the decision while clk is low. out is high when inp was above inn at the rising edge. The latch has no reset, so a testbench must set its nodes (xcmp.q, xcmp.qb) at the start of a transient.

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| inp, inn | input | near the common-mode target, 0.78 to 1.1 V |
| clk | input | high evaluates, low precharges |
| out | output | decision, held until the next evaluation |

## Measured figures

Unless a table says otherwise, the figures come from `signoff run signoff/woosa.toml` in the `.ci/run` of a clean clone, with the drawn array's extracted netlist and the other blocks' schematics with junction areas. The corners slow_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.89 V, 85 C, low) are those of the limits file, and slow_hot (ss, 1.71 V, 85 C, high) is the project's.

### One comparison (benches/cal.sp)

The cal bench holds woosa_bias, woosa_array, woosa_integrator, woosa_comparator and the fifteen steering pairs at code 8, wired as in the core, with controls through 1 kohm and 100 ps edges in the timing of woosa_search. Candidate 24 is compared with the reference while the six select switches of position 4 are off, as during the search of that position.

Before the comparisons the bench takes, in reset, what the array sinks from each line. That current is the one that the line's cascode delivers less the one that leaves through the crossing switches and the clamp, all devices of the integrator. It is taken with the candidate on line A and the reference on line B, and again the other way round, and the two differences are averaged, so the leakage of each line and any error of the line measurement cancel. A bench current into the candidate's drain (xarray.xc24_d, the extracted netlist's name) then sets the candidate exactly 20 nA above or below the reference, and moves with the candidate through the swap. The kit's models report a channel current as a magnitude in either direction, so the bench takes the sign of a crossing switch's current from its terminals. An operating point with the trim in place checks the difference again, and the trim error stays below 0.004 nA.

Four comparisons follow: the candidate as X and as Y, each 20 nA above and below. The SR latch starts opposite to the expected decision, so a strobe that decides nothing is counted wrong. cal.wrong counts wrong decisions and cal.same_sign counts the roles whose +20 and -20 nA results do not have opposite signs at the strobe. Both counters start at their worst and only a finished measurement lowers them. The margin is the smallest Q - P on the expected side, 2 ns before the strobe edge.

Rows cal_decision and cal_known_answer, 10 samples a corner.

| Corner | Separation of the +20 and -20 nA results | Smallest margin | Phase-1 differential | Wrong, same_sign |
|---|---|---|---|---|
| typical | 49.2 to 49.5 mV | 23.30 mV | 10.0 to 21.3 mV | 0, 0 |
| slow_cold | 45.2 to 45.6 mV | 21.02 mV | 9.0 to 19.2 mV | 0, 0 |
| fast_hot | 53.0 to 53.2 mV | 25.04 mV | 10.7 to 23.8 mV | 0, 0 |

An ideal 2 pF pair would give 41 mV at 20 nA. The extracted lines carry about 400 fF each, and the line charge that changes sides at the swap scales the result to about 60 % of that. On the schematic array, whose lines carried no wire load, the same bench gave 61 to 80 mV of separation. The phase-1 differential scatters with the load-pair mismatch that the chopper has not yet cancelled at the phase boundary. The stress case with the load pair 600 nA apart is in the stress record.

#### Simulation time

The bench runs 30 times in CI, and 30 more when the static_chopper fault reruns it, so its step control is chosen for speed. Its four transients take about 90 % of its CPU time, and the two line measurements, the four trim checks and the re-reads of the netlist the rest. With the earlier maximum step of 4 ns, 1000 of the 1903 time points of one comparison (case 1 at typical) sat at that limit, between chopper edges where P and Q only ramp. The maximum step is now 32 ns (one cal_clk cycle), so the step grows there. Most of the remaining points fall within 10 ns of one of the 33 chopper edges, where the chopper's break-before-make generator switches, and these are left to the truncation error control. Every operating point of the bench needed gmin stepping, so the direct Newton attempt is skipped (noopiter), and the reset before the first line measurement, which re-read the netlist with its default parameters, is gone. Circuit, stimulus and tolerances are unchanged.

The runs below are `signoff sim signoff/woosa.toml cal --corner CORNER --samples 0` and, for the two mismatch samples, `--samples 2`, with the deck of commit 3e2b9e7 (4 ns) and with the present one. The CPU time is the user time of the whole command on a machine that other simulations shared, so it varies by some tens of percent from run to run. The two composed typical decks, run side by side with plain ngspice, took 55.8 s and 37.2 s. The largest change is that of any figure in mV (strobe, margin and phase 1 of each case, separation, margin), and every run kept wrong = 0, same_sign = 0 and the same trim errors.

| Run | CPU before (s) | CPU after (s) | margin_mv before | margin_mv after | Largest change (mV) |
|---|---|---|---|---|---|
| typical | 109.3 | 66.1 | 24.5332 | 24.5331 | 0.0002 |
| slow_cold | 93.0 | 72.0 | 22.5791 | 22.5784 | 0.0015 |
| fast_hot | 105.4 | 62.2 | 26.4122 | 26.4122 | 0.0002 |
| typical, samples 1 and 2 (both) | 186.4 | 92.5 | 24.5375, 24.2314 | 24.5390, 24.2309 | 0.0018 |

The CI figures in the table above were taken with the 4 ns deck.

Figures from an earlier scratch deck (two 40/20 um sources under a 10/0.5 um cascode, 0.3 pF lines), at tt unless stated. They have not been taken again with the cal bench.

| Figure | Value |
|---|---|
| crossing gap (straight off to crossed on) | 1.06 ns (0.82 to 1.48 ns over tt, ss and ff at both supply ends and temperatures) |
| clamp gap (crossing off to clamp on) | 1.0 ns (0.78 to 1.37 ns) |
| chopper gap | 0.21 ns (0.18 to 0.28 ns) |
| comparator decision after the strobe edge | 0.7 ns (1.6 ns at ss, 1.71 V, -40 C) |
| supply current while integrating (integrator, including the 40 uA that reaches the sources) | 89 uA |
| idle supply current of integrator and comparator (int_en and clk low) | 5 nA at tt, 0.14 nA at ss -40 C, 0.79 uA (1.5 uW) at ff 1.89 V 85 C |

Leakage of the minimum-length logic dominates the idle current at ff and 85 C.

### Common-mode loop (benches/cmfb.sp)

The cmfb bench holds the same blocks as the cal bench, integrating, with candidate 24 and the reference on the lines. The loop is not opened. A probe between cm_out and cm_in injects a voltage in one .ac run and a current in a second, and the two return ratios T_v and T_i give the loop gain T = (T_v T_i - 1) / (T_v + T_i + 2), which holds the loading of both sides, so cm_out keeps the load gates that it drives. The bench runs both phases (int_swap low and high) and both chopper states and reports the worst phase margin. The four states gave equal figures at every corner.

Row cmfb_stability.

| Corner | Phase margin (deg) | DC loop gain (dB) | Unity gain (MHz) | CM error (mV) |
|---|---|---|---|---|
| typical | 79.7 | 71.6 | 3.32 | -10.4 |
| slow_cold | 82.6 | 67.5 | 2.88 | -27.4 |
| fast_hot | 78.2 | 69.2 | 3.38 | 0.3 |
| slow_hot | 81.5 | 67.8 | 2.55 | -12.5 |

The CM error is the mean of P and Q less rref at the operating point while integrating. The crossings are in the crossings record.

The loop gain formula was checked, outside the project's tests, on an ideal loop of two poles with a 20 kohm source and a 100 kohm, 2 pF load at the probe. It matched the loaded loop gain computed by hand to 1e-8 over 1 kHz to 1 GHz. The phase margin extraction was checked earlier on two ideal poles (1 kHz and 0.5 or 2 MHz, gain 1000). It gave 65.59 and 38.76 deg against 65.59 and 38.76 deg computed, printed -180 for a positive-feedback loop, and printed no number when the gain never crossed 0 dB.

### Decision noise (benches/cal_noise.sp)

ngspice has no periodic noise analysis, so the noise of a comparison is a .noise estimate. The bench holds the blocks of the cal bench in phase 1, integrating, with the chopper low, and refers the noise at v(q, p) to a current taken from P and given to Q, which is half of a difference between X and Y. The noise is then weighted by the window of each group of devices over the 4.096 us of both phases.

| Group | Window |
|---|---|
| everything but the named integrator devices (sources, bias, switches, feedback) | whole window, since the sources move with the swap |
| cascodes xmka, xmkb | changes sign at the swap |
| loads xml1, xml2 and chopper switches xmh1 to xmh4 | changes sign at every chopper edge and at the swap |

The integral uses the exact windows below 100 kHz on a log sweep, from 100 Hz, and from 100 kHz to 25 MHz on a linear sweep of 25 kHz steps that resolves the lobes of the chopped window. Above 25 MHz each window is replaced by its mean envelope. Checked by hand on a flat spectrum, this returns half the window length to within 0.4 %. The devices of the array are not named, so the flicker of the first group is fitted as k / f^alpha at 1 and 10 kHz, and the flicker of the integrator's devices is taken from the kit's models. The white part is the rest. The comparator adds the thermal noise of its input pair, integrated from the strobe edge until on and op start to fall, with gamma = 1. A latch in evaluation has no small-signal operating point, so this part is not from .noise. The equivalent current uses the transimpedance at 1 MHz.

Printed rows cal_noise and cal_noise_current, 3 sigma.

| Corner | White | Flicker | Comparator | Total at P - Q | Total as current |
|---|---|---|---|---|---|
| typical | 3.11 nA | 1.01 nA | 1.16 mV | 5.25 mV | 3.35 nA |
| slow_cold | 2.94 nA | 1.12 nA | 0.71 mV | 4.51 mV | 3.18 nA |
| fast_hot | 3.23 nA | 0.94 nA | 1.57 mV | 6.04 mV | 3.49 nA |
| slow_hot | 3.24 nA | 0.94 nA | 1.15 mV | 4.93 mV | 3.47 nA |

The white noise of the two unit sources and of the load pair sets the figure. The noise budget of 5 mV at 3 sigma (WOOSA architecture, Budgets) is exceeded at typical and fast_hot. Against the 20 nA of the cal_decision row the estimate is a sixth of the difference.

### Comparator offset (mismatch run outside the project's benches)

The offset was found from a slow input ramp of 0.24 mV a clock, with the kit's mismatch models and fixed seeds.

| Corner | Samples | Mean | Sigma | 3 sigma |
|---|---|---|---|---|
| tt, 1.8 V, 27 C, inputs at 0.9 V | 30 | 0.03 mV | 2.08 mV | 6.2 mV |
| ss, 1.71 V, -40 C, inputs at 0.76 V | 20 | 0.49 mV | 1.96 mV | 5.9 mV |

With the extracted array's 1.24 mV per nA at the strobe (typical, cal bench), a 3-sigma offset of 6.2 mV corresponds to about 5 nA.

## Open points

The decision noise estimate is above its budget at typical and fast_hot, and the comparator's part of it is a hand estimate from the transient. The crossing, clamp and chopper gaps were taken with an earlier scratch deck and not again with the present blocks.
