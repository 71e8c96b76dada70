# Static transfer model

The static model gives the settled current of each output at each code from the model's own inputs: the current of each cell with its output at vcm, the small-signal output conductance of a cell at the lowest output, and the load resistance of each output. The model bench takes these from the array and load testbenches. The fit testbench measures them the same way, in the same ngspice run as a loaded code sweep of the transistors, so that the model and the sweep see one mismatch draw. The row model_agreement judges the largest difference between the two.

## Model

At code n, cells 1 to n are steered to outp and cells n + 1 to 15 to outn. With I_k the current of cell k at vcm, g the conductance of one cell and R_p the load of outp to vcm:

    I_p(n) = sum(I_k, k = 1..n) + n g (V_p - vcm)
    V_p    = vcm - R_p I_p(n)

so that

    I_p(n) = sum(I_k, k = 1..n) / (1 + n g R_p)

and in the same way

    I_n(n) = sum(I_k, k = n+1..15) / (1 + (15 - n) g R_n)

The leakage of the off switches is left out. In the DC sweep at typical it is 14 pA on the output that carries no cell.

| Function (model/static.py) | Returns |
|---|---|
| code_currents(cells, conductance_p, conductance_n, load_p, load_n) | I_p(n) and I_n(n) for n = 0 to 15 |
| largest_error(model_p, model_n, measured_p, measured_n) | largest difference, its code and its output (0 outp, 1 outn) |

## Testbench

benches/fit.sp instantiates woosa_core with the extracted array and the output loads of the other conversion testbenches (a res_generic_po of about 100 ohm to vcm and a 1 pF MiM capacitor on each output), with the calibration inputs tied off as in conversion. It runs operating points and one small-signal analysis, so every current is settled. benches/array_conditions.inc holds the levels that it shares with the array testbench.

| Step | Analysis | Conditions | Gives |
|---|---|---|---|
| cells | op | every cell node held at vcm - 35 mV through 1 mohm, both outputs held at the same level through 1 uohm | I_k, the current of each cell node's source |
| output resistance | ac at 1 Hz | code 15, cell nodes let go, outp held at the lowest output (vcm - 137 mV) with a 1 V signal | g, the signal current into outp less that of its load, over 15 cells |
| sweep | op at each code | every hold let go (1 Tohm), outputs on their loads alone | I_p(n), I_n(n) and each load's drop |

With a cell node and both outputs at one level, neither steering switch of the cell carries current, so the cell node's source carries the cell's current alone, as in the array testbench. The outputs are held through 1 uohm because the load's current through a larger hold would leave a few microvolts across every switch. Each load is the drop across it over its current where its output carries full scale (R_p at code 15, R_n at code 0), as the load testbench takes it at 300 uA.

The clock is held low for the whole run. With the clock stopped the slave latch of each kit flip-flop is bistable, and an operating point of this circuit left to itself lands in a state unrelated to d. A .nodeset does not help, because the circuit needs gmin stepping, which drops it. A bench source through 1 kohm therefore holds each slave's loop node at the code's level. Once the latch is in that state its own devices drive the node to the same rail, so the source carries no current (0.09 to 0.1 nA for all fifteen together at typical). The deck checks that both gates of every steering pair sit on the side of vdd / 2 that the code asks for.

benches/fit.py runs the deck through the sign-off header and netlist, computes the model and prints the figures. It exits non-zero when ngspice fails, when a figure is missing or not finite, when the deck's sum of the cells disagrees with its own by more than 1 nA, when a cell carries no current, or when a steering gate is on the wrong side.

| Figure | Meaning |
|---|---|
| code_error_na | largest \|model - sweep\| over codes 0 to 15 and both outputs |
| worst_code, worst_output | code and output of code_error_na (0 outp, 1 outn) |
| rout_meg | small-signal output resistance of one cell at the lowest output |
| conductance_ns | its inverse, per cell |
| full_scale_ua | outp at code 15, loaded |
| cell_min_ua, cell_max_ua | smallest and largest I_k |
| load_p_ohm, load_n_ohm | R_p and R_n |

## Conductance of the earlier transient testbench

The earlier testbench took the cell currents and the conductance from a transient with the outputs held through 1 mohm, stepping the held level by 30 mV and reading the last 4 ns of an 8 ns hold. It gave 29 to 88 nS per cell, while the cm_sensitivity row implies about 15 nS (0.0073 % of full scale over 100 mV at fast_hot). The transient figure was wrong. The circuit had not settled by the end of the hold, as the testbench's own settle_drift_na showed (up to 21.6 nA between the last two periods of a hold at slow_cold), so the step of the output current held a transient that has nothing to do with the cells' resistance. The same 30 mV step taken from two operating points of a scratch copy of the fit deck (outputs held, cell nodes free, code 15) at typical without mismatch moves the fifteen cells by 2.9 nA, 6.4 nS per cell. The cells' currents also came from the same held run as the sweep, so the comparison only checked the n g R term. Both faults went with the transient.

## Results

The figures below come from `signoff sim signoff/woosa.toml fit --corner CORNER` on commit 4ab7fdd, which runs the row's two samples (seeds 1 and 2) with the array extracted and the other blocks as schematics. Each value is the range over the two samples.

| Corner | code_error_na | worst code, output | rout_meg | full_scale_ua | load_p_ohm | load_n_ohm |
|---|---|---|---|---|---|---|
| typical | 1.72 to 1.99 | 4 and 8, outp and outn | 67.4 to 70.3 | 296.65 to 299.85 | 101.9 to 104.0 | 108.6 to 109.9 |
| slow_cold | 17.6 to 19.4 | 15, outp | 137.7 to 143.2 | 295.84 to 299.79 | 112.2 to 114.5 | 119.6 to 121.0 |
| fast_hot | 5.56 to 5.80 | 15, outp | 47.7 to 48.4 | 297.02 to 299.86 | 92.8 to 94.7 | 98.9 to 100.0 |

At slow_cold the model's full scale is about 19 nA above the transistors'. That is 1.3 nA a cell, well inside the row's limit but more than the small-signal conductance (7 nS) gives for any likely move of the cell node between the held level and full scale. Its source was not traced further. Without mismatch at typical the row gives 1.82 nA, and the run takes about a minute of CPU, against 7 to 8 minutes for the earlier transient testbench.
