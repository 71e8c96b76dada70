# Model parameters

The behavioural model of the loop takes a few circuit parameters from transistor simulations at each corner and mismatch sample: the error charge and delay of a code step, the noise of the output current, and the offset of the comparator. Three plain decks measure them. The model's command bench runs each deck through benches/spice_deck.py, which puts the corner, the mismatch switch and the cells (the drawn array as extracted) in front of it. Each deck also runs as an ordinary signoff bench, and prints every figure as `name = number`.

## Code steps (benches/glitch.sp)

The deck holds woosa_core with the fixture loads and the wiring of the settle testbench. A 250 MHz clock reaches clk through 50 ohm with 50 ps edges, and each cell input is driven through 500 ohm. The code runs 7, 8, 7, 8, 7, 10, 7 from the clock edges at 14, 26, 38, 50, 62 and 74 ns, each code held for three periods. Cell 8 toggles in the single-cell steps, and cells 8 to 10 switch together in the three-cell steps.

The differential output current is the current that the load sources deliver to outp less that to outn, so a step up is positive. For each step the deck takes the clock edge (clk at half the supply), the levels averaged over the period before the edge and over the last period before the next edge, the integral of the current over the period after the edge, and the time at which the current crosses the mean of the two levels. The ideal step changes between the two levels at the edge plus the mean 50 % delay of the four single-cell steps, so a delay common to both directions gives no error. The error charge is the integral less that of the ideal step, divided by the number of cells switched. The clock feedthrough that recurs every period is in both levels and cancels.

| Figure | Unit | Meaning |
|---|---|---|
| glitch_up_fc | fC | error charge per cell, mean of the two single-cell steps up |
| glitch_down_fc | fC | the same for the two single-cell steps down |
| glitch_multi_up_fc, glitch_multi_down_fc | fC | error charge per cell of the three-cell step up and down |
| delay_ps | ps | mean delay from the clock edge at the core's input to the 50 % point of the single-cell steps |
| unit_step_ua | uA | settled change of the differential current for one cell, twice the unit current |

Half the difference of the up and down charges follows the sign of the step. It scales with the step and acts as a linear filter on the output (at typical it is -3.24 fC, as for a step that ends later than the ideal one). Half their sum is the part that depends on the direction of the transition. The charge is a small difference of large integrals. The deck therefore runs with reltol = 1e-4 and a 50 ps maximum step. In copies of an earlier version of the deck (steps from 22 ns), run with plain ngspice outside signoff at typical, this setting gave figures within 0.2 fC and 4 ps of a run with 10 ps steps at the default tolerance, in under half the time, while 50 ps steps at the default tolerance moved glitch_down_fc by 1 fC. Its transient is 86.5 ns. The deck uses the KLU solver, which cut a run at typical without mismatch from 122 s to 87 s of CPU and moved glitch_down_fc from 3.233 to 3.161 fC and glitch_up_fc by 0.003 fC (`signoff sim signoff/woosa.toml glitch --corner typical --samples 0`, with and without `.options klu`), inside the floor above.

## Output current noise (benches/dac_noise.sp)

The deck holds woosa_bias, the array with the conversion selection, the fifteen steering pairs with their gates on vdd and vss at code 8, and the fixture loads. A .noise analysis from 10 Hz to 100 MHz, 20 points a decade, refers the noise at v(outp, outn) to a current source between the outputs, so the loads' impedance is divided out. Such a source moves I_p - I_n by twice its current, while a unit moves it by its own, so the deck doubles the referred densities to give each unit's own current noise and the noise of I_p - I_n. The reference current iref is an ideal source and adds no noise.

The per-device contributions are grouped by name. The two load resistors are the bench's own and are left out. The devices of woosa_bias, xrsense included, are listed in the deck and form the bias group, which is common to every unit. At code 8 the differential current is one unit, so the bias group divided by that current is the relative noise of the gain. Everything else (the array, the steering pairs and the select ties) is the units' own noise and is divided among the fifteen units. A device added to woosa_bias must be added to the deck's list, or its noise is counted as the units'.

The kit's res_generic_po is a plain resistor and makes thermal noise in .noise. The deck checks this on every run. The load group at 10 MHz must lie within 0.8 to 1.25 of 4kT divided by the resistance of the two loads in series, taken from the operating point, or the run fails. The ratio is printed as load_noise_ratio and came out at 1.000 at every corner.

| Figure | Unit | Meaning |
|---|---|---|
| unit_noise_pa | pA/rtHz | rms average of one unit's current noise density over 10 kHz to 10 MHz |
| bias_noise_ppm | ppm/rtHz | gain noise density from the bias, averaged the same way |
| unit_flicker_corner_khz | kHz | frequency at which one unit's noise reaches twice its white floor (the lowest density up to 1 MHz) |
| dac_noise_na | nA | rms noise of I_p - I_n at code 8 from 10 Hz to 10 MHz, loads excluded |
| load_noise_ratio | | check of the resistor noise, described above |

A unit's density is flat at about 1.46 pA/rtHz from 100 kHz to 1 MHz at typical and rises to 2.4 pA/rtHz at 10 MHz, where the noise of the switch and cascode reaches the output through the cell node's capacitance. The bias noise falls above 1 MHz. The band from 10 Hz to 10 kHz holds 1.7 nA rms of the 23.5 nA at typical, mostly bias flicker, so the lower end of the band hardly matters (from the typical deck run with plain ngspice outside signoff, with that integral added).

## Comparator offset (benches/comparator_offset.sp)

Sixteen woosa_comparator instances are measured at once, each with its own pair of input sources. Each input reaches its comparator through its own 1 kohm with 2 pF of cap_mim_m3_1 to vss, as an integrator node has, each strobe input has its own 1 kohm from one pulse source with 100 ps edges and a 10 ns period (rising at 4 ns, high for 5 ns), and each output carries 1 Mohm, as in the cal testbench. Each copy draws its own mismatch when samples are on. The SR latches start with q low and qb high, so every output starts low.

The input common mode is the reset level of a woosa_integrator, taken from an operating point before the transients. That integrator sits in reset with woosa_bias and a woosa_candidate on each line, and its common-mode feedback holds P and Q at that level while integrating. In the core inp is Q and inn is P, so the offset is in terms of Q - P.

Each copy's offset is found by bisection. Every step is a short transient from the operating point in which each copy sees its own differential input, set between steps by altering its two sources. The first two steps put every copy at -12 mV and then at +12 mV for one strobe. Each copy must decide low at the bottom of the range and high at the top, and every output must be at a logic level when it is read. Otherwise the deck prints a line that starts with "error" and leaves out its figures, so the run fails. Ten halvings follow, from 24 mV down to 0.023 mV. Each is a transient of two strobes, of which only the second decides, and the output is read 1 ns after that strobe falls, while the SR latch holds the decision. A copy's offset is the middle of its last interval, so it is resolved to 0.023 mV (offset_resolution_mv).

The first strobe after the operating point decides without the kickback that an earlier decision leaves on the inputs after 5 ns of precharge (two and a half time constants of the input network). In copies of the deck run with plain ngspice outside signoff (typical, mismatch sample 1), the first strobe's offsets differed from the second strobe's by up to 0.24 mV, while the second and third strobes agreed within one interval. Close to its threshold a copy's decision also depends on its earlier decisions. At any one input from -2.175 to -2.025 mV, copy 4 of that sample decided high, high, high, low, high and high on six successive strobes.

The decision depends on the charge that each strobe edge moves, so the truncation error tolerance sets the numerical floor. With ngspice's default trtol of 7, single offsets moved by up to 0.12 mV against a run at a tenth of reltol. The deck therefore runs with trtol = 0.7, while halving the maximum step (0.5 ns) changed nothing. Every operating point of the deck needs gmin stepping, so the direct Newton attempt is skipped (noopiter).

| Figure | Unit | Meaning |
|---|---|---|
| input_cm_v | V | input common mode |
| offset_mean_mv | mV | mean offset of the sixteen copies |
| offset_sigma_mv | mV | their standard deviation (n - 1) |
| offset_max_mv | mV | largest offset magnitude |
| offset_resolution_mv | mV | widest final interval of the bisection |

Without mismatch every copy ends in the same interval, which gives a mean of plus or minus 0.012 mV and a standard deviation of 0.

### Numerical floor

A copy of the deck with a 0.25 ns maximum step and reltol = 1e-4 (a tenth of the default, which also tightens the truncation error tolerance tenfold) was run with `signoff sim` as bench comparator_offset_floor of a scratch configuration that included signoff/woosa.toml, at typical with `--samples 2`. Its mean and standard deviation were within 0.003 mV of the deck's in both samples. Ten of the 32 copies ended one interval (0.023 mV) away, so offset_max_mv of sample 2 moved by that much, and every other copy ended in the same interval. The floor run took 67 s of CPU a sample.

### Against the ramp deck

The deck of commit 3e2b9e7 swept one differential ramp of 0.1 mV a strobe over 240 strobes (2.4 us in one transient) and took each copy's offset from its number of low decisions, at a resolution of 0.1 mV. Both decks were run with `signoff sim signoff/woosa.toml comparator_offset --corner typical --samples 2`. The table lists each copy's offset in mV, with the floor run beside the bisection deck.

| Copy | Sample 1, ramp | Sample 1, bisection | Sample 1, floor | Sample 2, ramp | Sample 2, bisection | Sample 2, floor |
|---|---|---|---|---|---|---|
| 1 | -0.15 | -0.223 | -0.223 | -1.35 | -1.395 | -1.418 |
| 2 | 2.15 | 2.121 | 2.121 | -2.05 | -1.980 | -1.957 |
| 3 | -2.85 | -2.895 | -2.895 | -0.85 | -0.809 | -0.809 |
| 4 | -2.05 | -2.098 | -2.121 | -1.75 | -1.723 | -1.723 |
| 5 | -1.05 | -1.066 | -1.043 | -0.35 | -0.316 | -0.340 |
| 6 | -3.35 | -3.316 | -3.316 | 1.55 | 1.559 | 1.559 |
| 7 | -0.35 | -0.434 | -0.434 | 2.25 | 2.191 | 2.215 |
| 8 | -2.45 | -2.473 | -2.496 | -1.95 | -2.145 | -2.168 |
| 9 | -6.35 | -6.270 | -6.270 | -0.85 | -0.879 | -0.879 |
| 10 | -0.85 | -0.832 | -0.809 | 0.15 | 0.176 | 0.176 |
| 11 | 0.55 | 0.457 | 0.457 | -0.75 | -0.715 | -0.715 |
| 12 | 0.85 | 0.785 | 0.785 | 0.75 | 0.715 | 0.715 |
| 13 | -0.15 | -0.199 | -0.199 | -0.85 | -0.879 | -0.879 |
| 14 | -1.35 | -1.277 | -1.277 | -0.75 | -0.785 | -0.785 |
| 15 | 3.15 | 3.223 | 3.223 | 1.75 | 1.699 | 1.699 |
| 16 | -0.95 | -1.066 | -1.066 | 1.05 | 1.043 | 1.020 |
| mean | -0.95 | -0.973 | -0.973 | -0.25 | -0.265 | -0.268 |
| standard deviation | 2.247 | 2.231 | 2.233 | 1.355 | 1.354 | 1.357 |
| largest magnitude | 6.35 | 6.27 | 6.27 | 2.25 | 2.19 | 2.21 |

Single copies differ by 0.06 mV rms and by at most 0.12 mV in sample 1 and 0.20 mV (copy 8) in sample 2. The ramp deck ran at the default trtol, whose floor is of that size, and counted the low decisions of a copy that toggled near its threshold. The offset that the model bench takes, the mean and the standard deviation added in power, is 2.439 mV from the ramp and 2.434 mV from the bisection in sample 1, and 1.377 and 1.379 mV in sample 2.

The CPU time is the user time of the whole `signoff sim` command, on a machine that other simulations shared.

| Run | Ramp deck | Bisection deck |
|---|---|---|
| typical, no mismatch | 100.1 s | 31.1 s |
| typical, samples 1 and 2 (both) | 235.6 s | 66.7 s |

## Results

The decks are benches glitch, dac_noise and comparator_offset of signoff/woosa.toml, which no row reads. The figures below come from `signoff sim signoff/woosa.toml BENCH --corner CORNER`, run with the same bench entries in a scratch configuration that included signoff/woosa.toml before they were added to it. The mismatch rows add `--samples 2` and list each sample. Every run used the extracted array and the schematics of the other blocks.

### Code steps

| Run | glitch_up_fc | glitch_down_fc | glitch_multi_up_fc | glitch_multi_down_fc | delay_ps | unit_step_ua |
|---|---|---|---|---|---|---|
| glitch, typical | -3.24 | 3.24 | -3.28 | 2.28 | 707.4 | 39.995 |
| glitch, slow_cold | -1.25 | 3.91 | -1.44 | 3.67 | 978.3 | 39.990 |
| glitch, fast_hot | -3.84 | 3.58 | -3.80 | 2.38 | 588.7 | 39.997 |
| glitch, typical, sample 1 | -2.29 | 4.12 | -1.34 | 2.61 | 722.1 | 39.551 |
| glitch, typical, sample 2 | -1.73 | 4.93 | -2.24 | 3.04 | 726.7 | 39.978 |

Half the sum of the up and down charges is 0.00 fC at typical, 1.33 fC at slow_cold and -0.13 fC at fast_hot without mismatch, and 0.91 and 1.60 fC in the two typical samples. At slow_cold the 50 % point of the step up comes 13 to 26 ps earlier than that of the step down (962 and 975 ps against 988 ps). Mismatch moves the direction-dependent part by more than the corners do, so the model should take it per sample. The two samples also have about 17 ps more delay than the run without mismatch.

### Output current noise

| Run | unit_noise_pa | bias_noise_ppm | unit_flicker_corner_khz | dac_noise_na |
|---|---|---|---|---|
| dac_noise, typical | 1.892 | 0.0581 | 3.56 | 23.51 |
| dac_noise, slow_cold | 1.718 | 0.0624 | 4.96 | 21.47 |
| dac_noise, fast_hot | 2.043 | 0.0557 | 2.75 | 25.30 |
| dac_noise, typical, sample 1 | 1.904 | 0.0862 | 3.59 | 24.03 |
| dac_noise, typical, sample 2 | 1.897 | 0.0942 | 3.57 | 24.13 |

The unit figures agree with the unit_noise testbench, which holds one unit's gates and drain with bench sources and reads its drain current alone (1.891, 1.715 and 2.042 pA/rtHz for the built unit, `signoff sim signoff/woosa.toml unit_noise --corner CORNER`).

The bias noise rises by half with mismatch, while the units' noise stays within 1 %.

### Comparator offset

These figures come from the bisection deck, run as `signoff sim signoff/woosa.toml comparator_offset --corner CORNER`, and with `--samples 2` for the two samples.

| Run | input_cm_v | offset_mean_mv | offset_sigma_mv | offset_max_mv |
|---|---|---|---|---|
| comparator_offset, typical | 0.937 | -0.012 | 0 | 0.012 |
| comparator_offset, slow_cold | 0.762 | 0.012 | 0 | 0.012 |
| comparator_offset, fast_hot | 1.097 | -0.012 | 0 | 0.012 |
| comparator_offset, typical, sample 1 | 0.925 | -0.973 | 2.231 | 6.270 |
| comparator_offset, typical, sample 2 | 0.920 | -0.265 | 1.354 | 2.191 |

The 32 copies of the two samples have a standard deviation of about 1.9 mV. The runs took 28 to 31 s of CPU without mismatch and about 33 s a sample with it. The offset was not run with mismatch at slow_cold or fast_hot.
