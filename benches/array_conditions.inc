* Where the array testbenches hold a cell and its output. At vcm a cell node sits below the output by the
* steering switch's drop. The lowest output is vcm 100 mV low with full scale in 122 ohm (ss, 85 C, res
* high), and a cell node there sits a switch's drop lower still.
.param cell_drop=0.035
.param lowest_output_drop=0.137
.param lowest_drop=0.157
