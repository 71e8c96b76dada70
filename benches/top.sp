WOOSA whole circuit: power-up, search of two candidates at position 4, code sequence

.include ../cells/woosa_core.spice
.include core.inc
.include fixture.inc
.include codes_top.inc
.model woosa_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/woosa_search_top.vvp"] delay=0.5n
.include search_cosim.inc
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
* calibration clock: a digital source, since it drives only the event-driven logic
vcal_rate cal_rate vss 0
acal_clk cal_rate cal_clk_dig cal_clock
.model cal_clock d_osc cntl_array=[-1 1] freq_array=[31.25e6 31.25e6] duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p

iref vss iref 20u
cpin iref vss 2p

* conversion clock in three windows: reset and the start of the search, and the two times at which cal_done
* can rise (after two or three comparisons), through the code sequence. The gate is closed between the
* windows, and stopping the source there saves four breakpoints every period of the 13 us run.
vclk_start clk_source clk_mid1 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n 50)
vclk_two clk_mid1 clk_mid2 pulse(0 {vdd} 9057.975n 50p 50p 1.95n 4n 30)
vclk_three clk_mid2 vss pulse(0 {vdd} 13417.975n 50p 50p 1.95n 4n 79)
rclk clk_source clk 50

* reset and start; the first comparison begins on the calibration clock edge at 144 ns
vrst_n rst_n_source vss pwl(0 0 60n 0 60.1n {vdd})
rrst_n rst_n_source rst_n 1k
vcal_start cal_start_source vss pwl(0 0 100n 0 100.1n {vdd})
rcal_start cal_start_source cal_start 1k

.control
* d_cosim's Icarus run serves one analysis only, so there is no separate operating point
save vdd xdut.p xdut.q clk cal_done cmp_clk cmp_out cala24 cala25 cala54 calb24 calb25 calb54 sel24 sel25 vcmp#branch
+ vcmn#branch d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ @m.xdut.xarray.xo1.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xo2.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xo3.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu0.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xu6.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu12.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xu18.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu24.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xu30.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu36.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xu42.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu48.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xo13.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xo14.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xo15.xm1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xarray.xu25.xm1.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xarray.xu54.xm1.msky130_fd_pr__nfet_01v8[id]
tran 1n 13730n 0 4n

* power-up: every source that conducts in reset, before the search starts. An unselected candidate's drain
* has collapsed and carries nothing, so the sources under test are measured within their own comparisons.
meas tran powerup_cell1 avg @m.xdut.xarray.xo1.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell2 avg @m.xdut.xarray.xo2.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell3 avg @m.xdut.xarray.xo3.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell4 avg @m.xdut.xarray.xu0.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell5 avg @m.xdut.xarray.xu6.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell6 avg @m.xdut.xarray.xu12.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell7 avg @m.xdut.xarray.xu18.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell8 avg @m.xdut.xarray.xu24.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell9 avg @m.xdut.xarray.xu30.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell10 avg @m.xdut.xarray.xu36.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell11 avg @m.xdut.xarray.xu42.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell12 avg @m.xdut.xarray.xu48.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell13 avg @m.xdut.xarray.xo13.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell14 avg @m.xdut.xarray.xo14.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n
meas tran powerup_cell15 avg @m.xdut.xarray.xo15.xm1.msky130_fd_pr__nfet_01v8[id] from=100n to=140n

* currents of the sources that the checks need
let i24 = @m.xdut.xarray.xu24.xm1.msky130_fd_pr__nfet_01v8[id]
let i25 = @m.xdut.xarray.xu25.xm1.msky130_fd_pr__nfet_01v8[id]
let i54 = @m.xdut.xarray.xu54.xm1.msky130_fd_pr__nfet_01v8[id]
meas tran cell1 avg @m.xdut.xarray.xo1.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell2 avg @m.xdut.xarray.xo2.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell3 avg @m.xdut.xarray.xo3.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell4 avg @m.xdut.xarray.xu0.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell5 avg @m.xdut.xarray.xu6.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell6 avg @m.xdut.xarray.xu12.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell7 avg @m.xdut.xarray.xu18.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell9 avg @m.xdut.xarray.xu30.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell10 avg @m.xdut.xarray.xu36.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell11 avg @m.xdut.xarray.xu42.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell12 avg @m.xdut.xarray.xu48.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell13 avg @m.xdut.xarray.xo13.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell14 avg @m.xdut.xarray.xo14.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
meas tran cell15 avg @m.xdut.xarray.xo15.xm1.msky130_fd_pr__nfet_01v8[id] from=13566n to=13730n
print cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell9 cell10 cell11 cell12 cell13 cell14 cell15
let ipos = -i(vcmp)
let ineg = -i(vcmn)
let code = (v(d1) gt v(vdd) / 2) + (v(d2) gt v(vdd) / 2) + (v(d3) gt v(vdd) / 2) + (v(d4) gt v(vdd) / 2) + (v(d5) gt v(vdd) / 2) + (v(d6) gt v(vdd) / 2) + (v(d7) gt v(vdd) / 2) + (v(d8) gt v(vdd) / 2) + (v(d9) gt v(vdd) / 2) + (v(d10) gt v(vdd) / 2) + (v(d11) gt v(vdd) / 2) + (v(d12) gt v(vdd) / 2) + (v(d13) gt v(vdd) / 2) + (v(d14) gt v(vdd) / 2) + (v(d15) gt v(vdd) / 2)
set wr_singlescale
set wr_vecnames
let pq = v(xdut.q) - v(xdut.p)
wrdata top.txt clk pq cal_done cmp_clk cmp_out cala24 cala25 cala54 calb24 calb25 calb54 sel24 sel25 code ipos ineg i24 i25 i54
.endc
