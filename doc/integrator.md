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

All figures come from schematics with junction areas, and no extraction. The corners slow_cold (ss, 1.71 V, -40 C, resistors and capacitors high) and fast_hot (ff, 1.89 V, 85 C, low) are those of the limits file. The other rows use the kit's tt, ss and ff sections with nominal resistors and capacitors.

### Common-mode loop (benches/cmfb.sp)

The loop is broken between cm_out and cm_in by a 1 GH inductor, and cm_in is driven through 1 F. A second integrator held in reset hangs its load gates on cm_out, so cm_out sees the same load as in the closed loop. The loop gain is -v(cm_out)/v(cm_in). Both chopper states give the same loop, as the circuit is symmetric. The rows typical, slow_cold and fast_hot were run with signoff sim, the others by hand with the kit's library sections.

| Corner | Phase margin (deg) | DC loop gain (dB) | Unity gain (MHz) | CM error (mV) |
|---|---|---|---|---|
| typical (tt, 1.8 V, 27 C) | 79.1 | 56.1 | 3.50 | -0.6 |
| slow_cold | 81.6 | 54.5 | 3.22 | -17.5 |
| fast_hot | 77.7 | 55.8 | 3.48 | 11.6 |
| ss, 1.71 V, -40 C | 80.8 | 54.5 | 3.55 | -17.5 |
| ff, 1.89 V, 85 C | 78.8 | 55.8 | 3.14 | 11.6 |
| ss, 1.71 V, 85 C | 79.8 | 50.2 | 2.96 | 7.6 |
| ff, 1.89 V, -40 C | 78.0 | 61.9 | 4.14 | -5.7 |
| ff, 1.71 V, 85 C | 79.9 | 54.2 | 3.03 | 1.5 |

The phase margin extraction was checked, outside the project's tests, on a loop of two ideal poles (1 kHz and 0.5 or 2 MHz, gain 1000). It gave 65.59 and 38.76 deg against 65.59 and 38.76 deg computed, picked the worse state in both orders, printed -180 for a positive-feedback loop, and printed no number when the gain never crossed 0 dB.

### One comparison (transient outside the project's benches)

A scratch deck runs one comparison with two unit sources (40/20 um under a 10/0.5 um cascode at 1.0 V) switched between the lines by nfet switches, 0.3 pF on each line, the integrator and the comparator on P and Q, and controls through 1 kohm with 100 ps edges. Reset lasts 4 cycles of 32 ns, each phase 64 cycles. A bench current of 20 nA on X (or -20 nA) sets the difference. The stress case adds 600 nA beside load 1. The table gives P - Q 1 ns before the strobe edge. Every decision was right.

| Corner | +20 nA | -20 nA | +20 nA, 600 nA stress | -20 nA, 600 nA stress |
|---|---|---|---|---|
| tt, 1.8 V, 27 C | -28.6 mV | +28.6 mV | -27.5 mV | +29.8 mV |
| slow_cold | -25.8 mV | +25.8 mV | -25.2 mV | +26.6 mV |
| fast_hot | -31.2 mV | +31.2 mV | -29.7 mV | +32.9 mV |
| ss, 1.71 V, -40 C | -28.0 mV | +28.0 mV | -27.3 mV | +28.8 mV |
| ff, 1.89 V, 85 C | -28.7 mV | +28.7 mV | -27.2 mV | +30.3 mV |
| ss, 1.71 V, 85 C | -27.8 mV | +27.8 mV | not run | not run |
| ff, 1.71 V, 85 C | -28.5 mV | +28.5 mV | not run | not run |
| ff, 1.89 V, -40 C | -29.0 mV | +29.0 mV | not run | not run |

The two signs lie about 57 mV apart rather than the 82 mV of an ideal 2 pF pair. Each side carries 2.0 pF, about 0.15 pF of its own gates and junctions and 0.35 pF of line, and the line charge that changes sides at the swap removes about 28% of the phase-1 differential (16.7 mV at tt). The stress case shifts the result by 0.7 to 1.6 mV. The capacitor corners scale the result by about 10% either way.

Other figures from the same deck, at tt unless stated:

| Figure | Value |
|---|---|
| crossing gap (straight off to crossed on) | 1.06 ns (0.82 to 1.48 ns over the corners above) |
| clamp gap (crossing off to clamp on) | 1.0 ns (0.78 to 1.37 ns) |
| chopper gap | 0.21 ns (0.18 to 0.28 ns) |
| comparator decision after the strobe edge | 0.7 ns (1.6 ns at ss, 1.71 V, -40 C) |
| supply current while integrating (integrator, including the 40 uA that reaches the sources) | 89 uA |
| idle supply current of integrator and comparator (int_en and clk low) | 5 nA at tt, 0.14 nA at ss -40 C, 0.79 uA (1.5 uW) at ff 1.89 V 85 C |
| transient time for one comparison (4.7 us) | 12 s on one thread, 22 s with loading the kit |

Leakage of the minimum-length logic dominates the idle current at ff and 85 C.

### Comparator offset (mismatch run outside the project's benches)

The offset was found from a slow input ramp of 0.24 mV a clock, with the kit's mismatch models and fixed seeds.

| Corner | Samples | Mean | Sigma | 3 sigma |
|---|---|---|---|---|
| tt, 1.8 V, 27 C, inputs at 0.9 V | 30 | 0.03 mV | 2.08 mV | 6.2 mV |
| ss, 1.71 V, -40 C, inputs at 0.76 V | 20 | 0.49 mV | 1.96 mV | 5.9 mV |

With about 1.4 mV per nA at the strobe, a 3-sigma offset of 6.2 mV corresponds to about 4.4 nA.

## Open points

The line charge sharing scales the result by the ratio of line to integration capacitance, so the figures above hold for 0.3 pF lines and must be taken again with the extracted array. No .noise estimate and no mismatch run of the integrator have been made yet.
