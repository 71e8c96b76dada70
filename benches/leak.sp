WOOSA leakage of the off switches of position 4 in conversion

.include ../cells/woosa_core.spice
.include core.inc
.include ties_conversion.inc
.include fixture.inc
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p
vclk clk_source vss pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_source clk 50

* code 8, so cell 8 (position 4) steers to outp
vcode_on code_on vss {vdd}
vcode_off code_off vss 0
rd1 code_on d1 500
rd2 code_on d2 500
rd3 code_on d3 500
rd4 code_on d4 500
rd5 code_on d5 500
rd6 code_on d6 500
rd7 code_on d7 500
rd8 code_on d8 500
rd9 code_off d9 500
rd10 code_off d10 500
rd11 code_off d11 500
rd12 code_off d12 500
rd13 code_off d13 500
rd14 code_off d14 500
rd15 code_off d15 500

* candidate 24 is selected: its two calibration switches and the five other select switches see the cell voltage
.control
save xdut.c8 xdut.line_a xdut.line_b @m.xdut.xarray.xs25.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xs26.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xs27.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xs28.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xs29.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa24.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb24.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa25.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb25.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa26.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb26.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa27.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb27.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa28.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb28.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xa29.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xb29.msky130_fd_pr__nfet_01v8[id]
tran 20p 14n 0 100p
let off = 1e9 * (0  + abs(@m.xdut.xarray.xs25.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xs26.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xs27.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xs28.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xs29.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa24.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb24.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa25.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb25.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa26.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb26.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa27.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb27.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa28.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb28.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xa29.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xdut.xarray.xb29.msky130_fd_pr__nfet_01v8[id]))
meas tran off_na find off at=13.9n
meas tran cell_v find v(xdut.c8) at=13.9n
.endc
