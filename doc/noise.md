# Output noise and the SQNR loss

The sqnr_loss row compares the in-band SQNR of the modulator with WOOSA as its feedback DAC against the same
loop with an ideal DAC. The model bench carries the units' and the bias line's output noise into the loop as
.noise estimates, and that noise alone costs more than the row allows. This note gives the estimate, the
bound that the supply sets, and the three unit source designs that were tried.

## The estimate

The dac_noise testbench runs .noise on the bias, the drawn array and the fifteen steering pairs at code 8,
and the unit_noise testbench holds one unit's gates and drain with bench sources and reads its drain current
alone. Both give one unit's current noise, rms over 10 kHz to 10 MHz:

| Corner | dac_noise | unit_noise |
|---|---|---|
| typical | 1.892 pA/rtHz | 1.891 pA/rtHz |
| slow_cold | 1.718 pA/rtHz | 1.715 pA/rtHz |
| fast_hot | 2.043 pA/rtHz | 2.042 pA/rtHz |

(`signoff sim signoff/woosa.toml dac_noise --corner CORNER --samples 0` and the same with unit_noise.) The
fifteen units add in power whatever the code, because each unit's noise reaches one output or the other. At
typical they put 23.5 nA rms into the 10 MHz band. A -23 dBFS tone of the 300 uA full scale is 15.0 uA rms,
so the noise alone limits the in-band SNR to about 56 dB, while the ideal DAC's loop reaches 70.0 dB. The
model gives 14.2 to 14.5 dB of loss from this noise at typical, with no other error.

ngspice has no periodic noise analysis and its devices are silent in transient, so these are estimates of
stationary noise at one static code. The model turns each density into one white sample a clock period.

## The bound

A source of current I whose noise comes only from a resistor that takes a voltage V makes 4kT I / V, and a
saturated transistor makes more for the same voltage (8kT gamma I / Vov). At the lowest output (0.743 V at
vcm 0.8 V with full scale in 122 ohm) the select switch and a cascode leave about 0.6 V, so no 20 uA source
can be quieter than about 0.74 pA/rtHz at 27 C. The model puts the loss of such a source near 7 dB, still
above 4 dB. The noise-limited SNR depends on the full-scale current and the voltage that the sources spend,
not on the number of units, so it can only be raised by a larger full scale or a higher supply, which the
specification fixes. The thermal-noise part of the row is therefore out of reach at 300 uA and 1.71 V.

## Attempts

Three source designs were simulated in the unit's headroom (benches/unit_noise.sp):

1. the built unit, two 40/20 um devices in series under a 16/0.5 um cascode;
2. a narrower source, two 28/20 um devices, whose overdrive is about 1.2 times the built one's, which leaves
   12 to 24 mV of the source's margin at the lowest output;
3. the built devices over a 6 kohm high-resistance poly resistor (about 140 mV), which puts the source
   device in triode at the lowest output.

`make noise-attempts` runs the unit_noise testbench at each corner and then
`python3 model/noise_attempts.py build/signoff/woosa/spec build/noise_attempts`, which puts each design's
density in place of the built unit's in the first mismatch sample of the model bench at that corner, here that
of the sign-off run of commit 6dccc62 (2026-12-22). All other figures stay those of the built circuit. The
bound is the resistor source above.

| Corner | Design | Unit noise | p99 loss | Noise-limited loss (median) | p99 loss without the glitch |
|---|---|---|---|---|---|
| typical | built | 1.891 pA/rtHz | 22.30 dB | 14.38 dB | 14.94 dB |
| typical | narrow | 1.593 pA/rtHz | 22.10 dB | 13.14 dB | 13.68 dB |
| typical | degenerated | 1.718 pA/rtHz | 22.18 dB | 13.69 dB | 14.26 dB |
| typical | bound | 0.744 pA/rtHz | 21.69 dB | 8.79 dB | 9.40 dB |
| slow_cold | built | 1.715 pA/rtHz | 31.52 dB | 13.74 dB | 14.31 dB |
| slow_cold | narrow | 1.466 pA/rtHz | 31.51 dB | 12.67 dB | 13.28 dB |
| slow_cold | degenerated | 1.602 pA/rtHz | 31.48 dB | 13.28 dB | 13.81 dB |
| slow_cold | bound | 0.656 pA/rtHz | 31.47 dB | 8.58 dB | 9.13 dB |
| fast_hot | built | 2.042 pA/rtHz | 16.39 dB | 14.95 dB | 15.52 dB |
| fast_hot | narrow | 1.700 pA/rtHz | 15.29 dB | 13.58 dB | 14.19 dB |
| fast_hot | degenerated | 1.869 pA/rtHz | 15.85 dB | 14.29 dB | 14.89 dB |
| fast_hot | bound | 0.813 pA/rtHz | 12.42 dB | 9.09 dB | 9.63 dB |

The quietest design that fits, the narrower source, lowers the noise-limited loss by 1.1 to 1.4 dB, and the
bound by 5.2 to 5.9 dB. Without the glitch charge the narrower source still loses 13.3 to 14.2 dB at the 99th
percentile, and even the bound 9.1 to 9.6 dB. With the glitch charge of these samples the narrower source's
worst corner gives 31.5 dB (slow_cold), which is the row's best figure. The sqnr_loss row stands in the
pending list as unmet. These three attempts and the bound are the record of its noise part, and the
switching part is taken up by a return-to-zero path (Design failures).

## Inter-symbol error

The glitch testbench measures the error charge that a switching cell leaves, against a step delayed by the
mean delay of the up and down steps. Without mismatch the up and down charges are equal and opposite, so the
error is a linear filter on the output. With mismatch the switch gates of a cell cross earlier in one
direction than in the other, and half the sum of the two charges, 0.9 to 3.2 fC at typical in the model
bench's samples, is left at every transition whatever its direction. That is 1 to 4 % of the 80 fC that a
unit delivers in a period, and it follows the number of transitions, which the signal modulates. The model
puts its loss at 21 to 32 dB at typical, above the noise. The model takes one measured cell's charges for
every cell of a draw, which the design review table records.

A copy of the glitch testbench that also saved cell 8's node, run outside CI at typical with mismatch samples
1 and 2, shows where the charge comes from. The node sat 5.2 and 7.6 mV higher with the cell steered to outp
than to outn, and the direction-dependent charges were 0.91 and 1.60 fC, about 0.18 and 0.21 fC a millivolt.
Each transition moves the node by that shift, and its capacitance of about 190 fF (the six select switches of
the position, the wiring of the drawn array and the steering pair) is charged from the output that the cell
moves to, or discharged into it, so either direction adds charge of the same sign. Without mismatch the node
does not move and the charge is zero at typical. Smaller node capacitance or better matched steering
switches would shrink the error in proportion, and data-independent switching (a return to zero, or a fourth
switch that makes every cell switch each period) would remove its dependence on the code. None of these is
built. Why the shift had the same sign in all nine samples of the sign-off run was not traced.
