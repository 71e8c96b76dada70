# Bias

woosa_bias makes the two gate lines of the unit sources from the 20 uA reference. The reference flows into a copy of woosa_unit whose gate and drain are joined at the iref pin, so the pin settles at the gate voltage at which a unit sinks exactly 20 uA (about 0.94 V). A buffer copies that voltage onto vb, which carries the gates of the 61 sources and two dummies, the integrator's two bias devices and the wiring, about 0.7 nF in the conversion state. A replica of the unit's stack sets the cascode gate line vc. The copy sees the same vb and vc as the array, so its cascode node and drain bias match a unit, and the unit current equals iref apart from the buffer's offset and the mismatch between the copy and the array. Both errors scale every unit alike.

## Buffer

The buffer is a single gain stage whose only high-impedance node is vb itself. An nfet pair (xm1 on iref, xm2 on vb) steers a 10 uA tail into two pfet load diodes. A cross-coupled pfet pair at 5/8 of the diode width lowers the differential conductance of the load nodes n1 and n2, so the gain to them is 2.7 times that of the diodes alone. Two 112/1 pfets mirror the load branches 14 to 1. The one on n1 pulls vb up, and the one on n2 feeds an nfet diode that is mirrored 1 to 1 onto vb as the pull-down. The circuit is symmetric, so the pull-up and pull-down match at zero input difference and the systematic offset is about 0.01 mV.

The capacitance of vb sets the dominant pole. The load nodes are at a far lower impedance, and their poles add about 8 degrees of lag at the unity-gain frequency of 0.84 to 1.12 MHz. The closed loop drives vb with about 4 mS, which sets the recovery after a kick. The nfet diode xmnd is sized to put its gate near vb, because the pull-down xms then works at the drain voltage of its own diode.

The feedback input xm2 takes vb through a 1 kohm poly resistor (xrsense). The stability testbench opens this resistor to break the loop, and it has no other purpose.

## Bias currents and cascode gate

A quarter unit stack (two 10/20 devices) on iref sinks 5 uA from a pfet diode. The pfets are 64/4, wide enough to stay in weak inversion, so the diode node stays high enough for the quarter stack to remain saturated at ss, 1.71 V and -40 C. One copy of 5 uA sets the buffer tail through an nfet diode.

A 57.6/4 pfet feeds 4.5 uA, 0.9 of the quarter stack's current, into a second quarter stack on iref through a diode-connected 2/6 nfet. The replica stack therefore sits just below saturation, and vc lies one diode voltage above it. The diode is denser than the unit's 16/0.5 cascode, and the extra gate voltage is the margin that the unit's stack needs when its drain is at 0.70 V. A resistor would give a margin that moves with the resistor corner, while the replica follows the stack's own saturation voltage, which changes little between ss and ff at 85 C. vc comes out at 1.27 V at slow_hot and 1.24 V at fast_hot, close to the values that give the unit its highest output resistance there.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.71 to 1.89 V, ground |
| iref | input | 20 uA reference current into the pin, which sits at vb (about 0.94 V) |
| vb | output | gate line of the unit sources and the integrator's bias |
| vc | output | cascode gate line of the unit sources, 1.12 to 1.27 V |

## Sizes

| Device | Size (W/L, um) | Reason |
|---|---|---|
| xref | woosa_unit | mirror input equal to a unit, so the mirror ratio is 1 |
| xm1, xm2 | 40/2 | weak inversion for gain, 80 um2 for offset |
| xmt | 20/2 at 10 uA | twice xmnb |
| xmd1, xmd2 | 8/1 pfet at 2.9 uA | load diodes |
| xmx1, xmx2 | 5/1 pfet | 5/8 of the diode, gain 2.7 times |
| xmo, xmo2 | 112/1 pfet at 38 uA | 14 times the diode, about 4 mS on vb |
| xmnd, xms | 8/4 | gate near vb, pull-down equal to xmo |
| xmq1, xmq2 | 10/20 stacked | quarter unit, 5 uA |
| xmpg, xmpn | 64/4 pfet | weak inversion, headroom for the quarter stack |
| xmpc | 57.6/4 pfet | 0.9 of xmpg |
| xmcr | 2/6 | vc margin above the replica stack |
| xmcr1, xmcr2 | 10/20 stacked | replica of the unit stack at a quarter |
| xrsense | res_generic_po 1/20 | loop break for the testbench |

The bias draws 96 uA from vdd at typical (0.17 mW) besides the reference, and 92 to 99 uA at the other corners (bias_supply_ua of the bias testbench).

## Testbenches

benches/bias.sp runs woosa_core in the conversion state, every position on candidate 0, lines clamped and no clock. It measures the unit current of cell 1 as the sum of the drain currents of its two steering switches, which are outside the array. The kick opens the select switch of candidate 0 at 1 us, so its drain collapses, and closes it at 4 us, so it recovers. kick_recovery_us is the later of the two times from the switch edge to the last sample outside 0.1 % of the current's average 2.5 to 3 us after the edge. The bench held each side for 5 us until the CI time was cut. At typical without mismatch the shorter hold gives 0.446 us for the opening and 0.381 us for the closing, against 0.444 and 0.381 us with the 5 us holds (`signoff sim signoff/woosa.toml bias --corner typical` on scratch copies of the two decks), and it took 68 s of CPU, where the 5 us deck took about 190 s a run in the loaded sign-off run of commit 3e2b9e7. A maximum step of 20 ns instead of 5 ns moved the closing figure by 0.05 us, so the step stays at 5 ns. For the loop gain the bench opens xrsense (1e12 ohm), drives the gate of xm2 through 1 F from an ac source and takes -v(vb)/v(sense) with the full load on vb. A unit outside the array, on the real vb and vc with its drain held at 0.70 V, gives the output resistance at 10 Hz.

benches/startup.sp starts from the state that reset leaves: candidate 0 selected at every position, every calibration switch off, int_en low and clk_en high, with no conversion clock. Supply and reference ramp together over 1 us. At 3 us the bench applies the first comparison's reset pattern (int_en and int_rst high, the reference on line a, candidate 0 on line b and sel0 low) and holds it. t_settle_us is the later of the times from the end of the ramp until the unit current of cell 1 stays within 1 % and the integrator common mode (P + Q) / 2 stays within 10 mV of its value at 24 to 25 us.

## Results

All figures are from the bias's schematic with the drawn array's extracted netlist as its load. The rows typical, slow_cold and fast_hot come from `signoff sim signoff/woosa.toml bias --corner CORNER` and `signoff sim signoff/woosa.toml startup --corner CORNER`. The crossings come from `signoff sim benches/crossings.toml bias --corner CORNER --samples 0` and the same for startup, run once.

| Corner | Phase margin (deg) | Unity gain (kHz) | DC loop gain (dB) | Kick recovery (us) | Start-up (us) | vc (V) | Unit rout at 0.70 V (Mohm) |
|---|---|---|---|---|---|---|---|
| typical | 82.3 | 956 | 65.9 | 0.44 | 3.65 | 1.202 | 55.5 |
| slow_cold | 81.1 | 1092 | 66.8 | 0.37 | 3.46 | 1.157 | 59.3 |
| fast_hot | 83.4 | 853 | 64.9 | 0.51 | 3.77 | 1.236 | 34.7 |
| slow_hot | 83.6 | 835 | 64.0 | 0.52 | 3.76 | 1.274 | 34.5 |
| fast_hot_low_supply | 83.5 | 839 | 64.1 | 0.51 | 3.73 | 1.232 | 34.2 |
| fast_cold | 80.8 | 1116 | 67.6 | 0.37 | 3.49 | 1.121 | 56.0 |
| slow_low_passives | 81.1 | 1092 | 66.8 | 0.37 | 3.47 | 1.157 | 59.3 |
| fast_high_passives | 83.4 | 853 | 64.9 | 0.51 | 3.76 | 1.236 | 34.7 |

The limits are a phase margin of at least 60 degrees (bias_stability), a kick recovery of at most 1 us (bias_kick) and the specification's start-up limit, against which 12 us is the design goal. The output resistance has no row of its own. The budget asks for 30 Mohm at the lowest output, and the hot corners clear it by about 15 %.

When the switch opens, the unit current dips by 0.7 to 1.7 % and returns with a time constant of about 0.2 us. When the switch closes, the recharging drain pulls current from the outputs, and cell 1's switch current moves by 12 to 29 % for a few tens of nanoseconds. That glitch is part of the measured current but ends long before the bias tail does.

In start-up the buffer slews vb at about 0.15 V/us, limited by the 14 to 1 mirror of the 10 uA tail, and the unit current settles about 3.5 us after the ramp. The integrator's common mode settles about 1 us after int_en rises and ends between 0.76 V (slow_cold) and 1.10 V (fast_hot), so the integrator's bias from vb works at every corner.

## Mismatch

Five mismatch samples at typical (`signoff sim signoff/woosa.toml bias --corner typical --samples 5`) gave a buffer offset from -2.3 to +4.0 mV (sigma 2.6 mV), so the unit current ranged from 19.76 to 20.39 uA. It scales every unit alike, as the copy's own mismatch does. The 8 um2 pfet loads are the smallest matched devices of the buffer and the first to enlarge if the offset matters. The phase margin ranged from 79.3 to 84.1 degrees and the kick recovery from 0.40 to 0.48 us.
