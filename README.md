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

RESULTS_TABLE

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
