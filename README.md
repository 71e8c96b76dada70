# WOOSA

WOOSA is the feedback DAC of a continuous-time sigma-delta ADC for a receiver's baseband, on SKY130. It is a
15-cell thermometer current-steering DAC clocked at 250 MS/s, with 20 uA unit cells and 300 uA full scale.
The nine central cells, which carry nearly all of the signal at -23 dBFS, are each chosen at power-up from
six candidate sources by statistical element selection: an on-chip search integrates two sources against each
other, chopped and swapped so that the integrator's own mismatch cancels, and keeps for each position the
smallest candidate above a reference source, or the largest if none is above.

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

Figures from `signoff run signoff/woosa.toml` on the schematic, with junction areas and estimated wire loads.
Nothing is drawn yet, so no figure comes from an extracted layout. Rows still open are listed in
`signoff/pending`; only the verdict SIGNOFF PASS signs the design off.

| Row | Limit | Figure | Worst corner | Made by |
|---|---|---|---|---|
| function_typical | 0 errors | 0 in 2 samples | typical | signoff run |
| function | 0 errors | 0 in 6 samples | every corner | signoff run |
| cal_decision | 0 wrong | 0 in 30 samples, smallest margin 22.9 mV | slow_cold | signoff run |
| settling | 3 ns | 2.70 ns | slow_cold | signoff run |
| cm_sensitivity | 0.05 % | 0.0067 % | fast_hot | signoff run |
| leakage | 4 nA | 0.28 nA | fast_hot | signoff run |
| power | 3.5 mW | 0.51 mW | typical | signoff run |
| cmfb_stability | at least 60 deg | 77.7 deg | fast_hot | signoff run |
| startup | 20 us | 19.4 us | fast_hot | signoff run |
| sqnr_loss, model_agreement | 4 dB, 150 nA | not measured, model and fit benches pending | | |
| logic_bench, logic_reset, flow rows | 0, 0, slack 0 | not measured, pending | | |

These figures come from `.ci/run` on a clean clone with 8 cores, which took 1161 s in all (1132 s of them in
`signoff run`) and ended SIGNOFF OPEN, every failed row standing in `signoff/pending`. The calibration margin is the smallest |Q - P| at the strobe over the four cases of a sample. The
+20 and -20 nA cases lie 49 to 59 mV apart (slow_cold to fast_hot), not the 82 mV of an ideal integrator, because the line capacitance changes sides at
the swap and P and Q carry their own parasitics. Start-up, at 19.4 us, has little margin: the bias line carries
about 280 pF, charged by the 20 uA reference.

## Use

The project needs the `signoff` command, the PDK under `PDK_ROOT`, ngspice 45 with its d_cosim code model,
Icarus Verilog, Yosys and Python 3 with numpy, scipy and pytest.

```
make        # builds the netlists and the logic, then runs the whole-circuit simulation at the typical corner
make test   # runs the tests, then signoff run on signoff/woosa.toml
```

`signoff` is the project's sign-off tool. Its last line is the verdict, and only SIGNOFF PASS is signed off.
SIGNOFF OPEN means that everything that failed stands in `signoff/pending`. `make stress` runs the
calibration with the integrator's load pair 600 nA apart (recorded in `doc/stress.rst`).

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; `generate.py` writes the array, the core and the benches' instance lists |
| rtl/ | the search logic, its d_cosim wrapper and the generator of the d_cosim hookup |
| benches/ | ngspice testbenches, one a specification row, and `measure.py`, their measurement code |
| model/ | the Python model of the modulator and the array |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests; inputs written here are in tests/cases/ |
| doc/ | design notes, the design review table and the notes on design failures |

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
