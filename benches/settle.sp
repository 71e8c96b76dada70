WOOSA settling of a full-scale code step

.include ../cells/woosa_core.spice
.include core.inc
.include ties_conversion.inc
.include fixture.inc

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* conversion clock, 50 % points at 2 ns + k 4 ns
vclk clk_source vss pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_source clk 50

* code 0, then 15 from the edge at 10 ns and 0 from the edge at 58 ns, each held 48 ns so that the final
* value comes after every slow tail
* The 0 to 15 step is the first after the operating point, so it does not start from the level that a
* 15 to 0 step leaves on the internal nodes of woosa_latch's NAND stacks (Conversion path, Results).
vcode code vss pwl(0 0 8n 0 8.1n {vdd} 56n {vdd} 56.1n 0)
.include code_bus.inc
.options klu

.control
set num_threads=1
save clk vcmp#branch vcmn#branch
tran 5p 106n 0 20p
let ipos = -i(vcmp)
let ineg = -i(vcmn)
let idiff = ipos - ineg
meas tran full_scale avg ipos from=50n to=57.9n
let full_scale_ua = full_scale * 1e6
print full_scale_ua
set wr_singlescale
set wr_vecnames
wrdata settle.txt clk idiff
.endc
