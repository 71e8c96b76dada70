# Static transfer model

The static model gives the settled current of each output at each code from three measured quantities: the current of each cell with both outputs at vcm, the output conductance of one cell steered to an output, and the load resistance of each output. The fit testbench measures all three and a loaded code sweep of the transistors in one ngspice run, so the model and the sweep see the same mismatch draw. The row model_agreement judges the largest difference between the two.

## Model

At code n, cells 1 to n are steered to outp and cells n + 1 to 15 to outn. With I_k the current of cell k at vcm, g_p the conductance of one cell on outp and R_p the load of outp to vcm:

    I_p(n) = sum(I_k, k = 1..n) + n g_p (V_p - vcm)
    V_p    = vcm - R_p I_p(n)

so that

    I_p(n) = sum(I_k, k = 1..n) / (1 + n g_p R_p)

and in the same way

    I_n(n) = sum(I_k, k = n+1..15) / (1 + (15 - n) g_n R_n)

The leakage of the off switches is left out. In the held transient at fast_hot it is below 0.04 nA on either output.

| Function (model/static.py) | Returns |
|---|---|
| cell_currents(held_p, held_n) | I_k from a held sweep of codes 0 to 15, the step on outp and the step on outn averaged |
| conductance_per_cell(current, current_low, voltage, voltage_low, cells) | g from one output's current at two held voltages |
| code_currents(cells, conductance_p, conductance_n, load_p, load_n) | I_p(n) and I_n(n) for n = 0 to 15 |
| largest_error(model_p, model_n, measured_p, measured_n) | largest difference, its code and its output (0 outp, 1 outn) |

## Testbench

benches/fit.sp instantiates woosa_core with the extracted array and the output loads of the other conversion testbenches (a res_generic_po of about 100 ohm to vcm and a 1 pF MiM capacitor on each output). The clock runs at 250 MHz through 50 ohm, each thermometer bit comes from its own source through 500 ohm, and the calibration inputs are tied off as in conversion. Each output also has a bench source at vcm behind a bench resistor, which is 1 mohm in the first transient and 1 Tohm in the second. The deck sets the resistor and the schedule with alterparam and reset between the two.

| Transient | Outputs | Holds | Periods a hold | Sequence |
|---|---|---|---|---|
| held | held through 1 mohm | 18 | 2 | code 0 at vcm - 30 mV, codes 0 to 15 at vcm, code 15 at vcm - 30 mV |
| loaded | loads only | 16 | 3 | codes 0 to 15 |

An output's current is the sum of the currents of the load's vcm source and the hold source. Each value is its mean over the last clock period of a hold, from rising edge to rising edge, so every window contains one rising and one falling clock edge. The bits change at the falling clock edge. The held level changes 0.5 ns after a hold's first edge, so the charge it moves into the output capacitors falls outside every window.

The held transient gives the model's inputs:

- I_k from codes 0 to 15 at vcm.
- g_p from outp at code 15, at vcm and at vcm - 30 mV, divided by 15 cells and by the measured voltage step. g_n comes from outn at code 0 in the same way.
- R_p as (v(hp) - v(outp)) over the load current in the hold at vcm - 30 mV, where the load carries about full scale. R_n comes from the first hold.

benches/fit.py runs the deck through the sign-off header and netlist, computes the model and prints the figures. It exits non-zero when ngspice fails, when a record or figure is missing or not finite, or when its own means disagree with the deck's.

| Figure | Meaning |
|---|---|
| code_error_na | largest \|model - loaded sweep\| over codes 0 to 15 and both outputs |
| worst_code, worst_output | code and output of code_error_na (0 outp, 1 outn) |
| full_scale_ua | outp at code 15, loaded |
| cell_min_ua, cell_max_ua | smallest and largest I_k |
| conductance_p_ns, conductance_n_ns | g_p and g_n, per cell |
| load_p_ohm, load_n_ohm | R_p and R_n |
| settle_drift_na | largest change of a loaded output current between the last two periods of a hold, first hold excepted |
| held_full_scale_ua, loaded_full_scale_ua | the deck's own means of outp at code 15, which must match the script's within 10 nA, so both use one schedule |

## Results

The figures below come from `signoff sim signoff/woosa.toml fit --corner CORNER`, which runs the row's two samples, taken with the same bench entry in a scratch configuration that included signoff/woosa.toml before the entry was added to it, with the array extracted and the other blocks as schematics. The sign-off run of commit 6dccc62 (`signoff run signoff/woosa.toml`, 2026-12-22) gave the same code_error_na in every sample. Each value is the range over the two samples. One sample takes 7 to 8 minutes on one core at each corner.

| Corner | code_error_na | settle_drift_na | full_scale_ua | conductance_p_ns | conductance_n_ns | load_p_ohm | load_n_ohm |
|---|---|---|---|---|---|---|---|
| typical | 8.2 to 11.2 | 4.1 to 5.5 | 296.64 to 299.85 | 70.5 to 87.3 | 71.6 to 88.2 | 101.9 to 104.0 | 108.6 to 109.9 |
| slow_cold | 11.3 to 14.6 | 11.3 to 21.6 | 295.84 to 299.79 | 40.9 to 43.3 | 29.3 to 34.4 | 112.2 to 114.5 | 119.6 to 121.0 |
| fast_hot | 9.9 to 10.5 | 2.8 to 3.4 | 297.00 to 299.85 | 63.4 to 79.6 | 64.3 to 81.3 | 92.8 to 94.7 | 98.9 to 100.0 |

Samples 1 and 2 use seeds 1 and 2 at every corner. In both draws the two loads differ by about 6 %, which is the mismatch of the two resistors (4.2 % sigma at their size), and the model takes each load from its own output. At fast_hot the remaining difference grows along the codes to about 10 nA on outp at full scale, the size of settle_drift_na. Its source was not traced further.
