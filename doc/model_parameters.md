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

Half the difference of the up and down charges follows the sign of the step. It scales with the step and acts as a linear filter on the output (at typical it is -3.24 fC, as for a step that ends later than the ideal one). Half their sum is the part that depends on the direction of the transition. The charge is a small difference of large integrals. The deck therefore runs with reltol = 1e-4 and a 50 ps maximum step. In copies of an earlier version of the deck (steps from 22 ns), run with plain ngspice outside signoff at typical, this setting gave figures within 0.2 fC and 4 ps of a run with 10 ps steps at the default tolerance, in under half the time, while 50 ps steps at the default tolerance moved glitch_down_fc by 1 fC. Its transient is 86.5 ns and takes about 2.3 minutes at slow_cold.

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

Sixteen woosa_comparator instances see one differential ramp. Each input has its own 1 kohm from the ramp source and 2 pF of cap_mim_m3_1 to vss, as an integrator node has, each strobe input has its own 1 kohm from a pulse source with 100 ps edges, and each output carries 1 Mohm, as in the cal testbench. Each copy draws its own mismatch when samples are on. The SR latches start with q low and qb high, so every output starts low.

The common mode of the ramp is the reset level of a woosa_integrator, taken from an operating point before the transient. That integrator sits in reset with woosa_bias and a woosa_candidate on each line, and its common-mode feedback holds P and Q at that level while integrating. The ramp runs from -12 mV to +12 mV over 240 strobes of 10 ns, 0.1 mV a strobe. The deck reads every output 1 ns after the strobe falls, while the SR latch holds the decision. A copy's offset is the input (inp less inn) midway between its last low and first high decision, taken from its number of low decisions. In the core inp is Q and inn is P, so the offset is in terms of Q - P.

A 10 ns strobe leaves 5 ns of precharge, two and a half time constants of the 1 kohm and 2 pF inputs. Copies of the deck run with plain ngspice outside signoff, at typical with mismatch sample 1, gave offsets within 0.1 mV of each other with 16 ns and 32 ns strobes, and within 0.2 mV of the 10 ns deck. Close to its threshold a copy can decide high, low and then high on three successive strobes, and the midpoint from the count of low decisions lies in the middle of that. The run fails if a copy decides high at the first strobe, is not high at the last, or toggles over more than 0.4 mV. Close to the threshold the output also dips to vss for about 0.5 ns after the strobe edge before it settles to the same decision, because the SR latch sees both of its inputs low for a moment.

| Figure | Unit | Meaning |
|---|---|---|
| input_cm_v | V | common mode of the ramp |
| offset_mean_mv | mV | mean offset of the sixteen copies |
| offset_sigma_mv | mV | their standard deviation (n - 1) |
| offset_max_mv | mV | largest offset magnitude |

The ramp step limits the resolution to 0.1 mV. Without mismatch every copy flips at the same strobe, which gives a mean of plus or minus 0.05 mV and a standard deviation that prints as about 1e-17 mV.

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

| Run | input_cm_v | offset_mean_mv | offset_sigma_mv | offset_max_mv |
|---|---|---|---|---|
| comparator_offset, typical | 0.937 | 0.05 | 0 | 0.05 |
| comparator_offset, slow_cold | 0.762 | -0.05 | 0 | 0.05 |
| comparator_offset, fast_hot | 1.097 | 0.05 | 0 | 0.05 |
| comparator_offset, typical, sample 1 | 0.925 | -0.95 | 2.25 | 6.35 |
| comparator_offset, typical, sample 2 | 0.920 | -0.25 | 1.35 | 2.25 |

The 32 copies of the two samples have a standard deviation of about 1.9 mV. The mismatch runs took about 1.7 minutes each at typical, and the run at slow_cold 1.3 minutes. The offset was not run with mismatch at slow_cold or fast_hot.
