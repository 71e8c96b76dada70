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

* The conversion clock runs in three windows: ten periods through reset, which load the latches, and from
* five periods before each of the two times at which cal_done can rise (10.90 us after two comparisons,
* 15.25 us after three) through a code sequence. The gate is closed between the windows, and stopping the
* source there saves four breakpoints every period. The last window ends before 15.42 us, so the settled
* cells are read with no clock edge.
vclk_start clk_source clk_mid1 pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n 10)
vclk_two clk_mid1 clk_mid2 pulse(0 {vdd} 10877.975n 50p 50p 1.95n 4n 46)
vclk_three clk_mid2 vss pulse(0 {vdd} 15229.975n 50p 50p 1.95n 4n 47)
rclk clk_source clk 50

* Reset and start. cal_clk rises at 16 ns and every 32 ns after, so the logic leaves its reset on the
* edge at 48 ns, samples cal_start first at 80 ns and begins the first comparison 34 cycles later, at 1168 ns.
vrst_n rst_n_source vss pwl(0 0 10n 0 10.1n {vdd})
rrst_n rst_n_source rst_n 1k
vcal_start cal_start_source vss pwl(0 0 60n 0 60.1n {vdd})
rcal_start cal_start_source cal_start 1k

.control
set num_threads=1

* d_cosim's Icarus run serves one analysis only, so there is no separate operating point. Every current
* is taken on devices outside the array: a cell's at its steering pair, a source's on a calibration line
* from the integrator's devices on that line.
save vdd xdut.p xdut.q xdut.line_a xdut.line_b clk cal_done cmp_clk cmp_out cala24 cala25 cala54 calb24 calb25 calb54 sel24 sel25
+ vcmp#branch vcmn#branch d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ @m.xdut.xsteer1.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer2.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer3.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer4.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer5.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer6.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer7.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer8.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer9.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer10.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer11.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer12.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer13.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer14.xmp.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer15.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer1.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer2.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer3.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer4.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer5.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer6.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer7.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer8.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer9.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer10.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer11.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer12.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer13.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xsteer14.xmn.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer15.xmn.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xint.xmka.msky130_fd_pr__pfet_01v8[id] @m.xdut.xint.xmkb.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xint.xmx1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint.xmx2.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xint.xmx3.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint.xmx4.msky130_fd_pr__nfet_01v8[id]
+ @m.xdut.xint.xmclpa.msky130_fd_pr__nfet_01v8[id] @m.xdut.xint.xmclpb.msky130_fd_pr__nfet_01v8[id]
tran 1n 15500n 0 4n

* cells at their steering pairs in the last 80 ns, with the bias long settled and the last code held
let cell1_now = @m.xdut.xsteer1.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer1.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell1 avg cell1_now from=15420n to=15500n
let cell2_now = @m.xdut.xsteer2.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer2.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell2 avg cell2_now from=15420n to=15500n
let cell3_now = @m.xdut.xsteer3.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer3.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell3 avg cell3_now from=15420n to=15500n
let cell4_now = @m.xdut.xsteer4.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer4.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell4 avg cell4_now from=15420n to=15500n
let cell5_now = @m.xdut.xsteer5.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer5.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell5 avg cell5_now from=15420n to=15500n
let cell6_now = @m.xdut.xsteer6.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer6.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell6 avg cell6_now from=15420n to=15500n
let cell7_now = @m.xdut.xsteer7.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer7.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell7 avg cell7_now from=15420n to=15500n
let cell8_now = @m.xdut.xsteer8.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer8.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell8 avg cell8_now from=15420n to=15500n
let cell9_now = @m.xdut.xsteer9.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer9.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell9 avg cell9_now from=15420n to=15500n
let cell10_now = @m.xdut.xsteer10.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer10.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell10 avg cell10_now from=15420n to=15500n
let cell11_now = @m.xdut.xsteer11.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer11.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell11 avg cell11_now from=15420n to=15500n
let cell12_now = @m.xdut.xsteer12.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer12.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell12 avg cell12_now from=15420n to=15500n
let cell13_now = @m.xdut.xsteer13.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer13.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell13 avg cell13_now from=15420n to=15500n
let cell14_now = @m.xdut.xsteer14.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer14.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell14 avg cell14_now from=15420n to=15500n
let cell15_now = @m.xdut.xsteer15.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer15.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran cell15 avg cell15_now from=15420n to=15500n
print cell1 cell2 cell3 cell4 cell5 cell6 cell7 cell8 cell9 cell10 cell11 cell12 cell13 cell14 cell15

* each line's current into the array, from every integrator device on it. ngspice gives a channel current
* as its size whichever way it flows, so each crossing switch takes its sign from its terminals.
let x1 = @m.xdut.xint.xmx1.msky130_fd_pr__nfet_01v8[id] * ((v(xdut.line_a) gt v(xdut.p)) - (v(xdut.line_a) lt v(xdut.p)))
let x3 = @m.xdut.xint.xmx3.msky130_fd_pr__nfet_01v8[id] * ((v(xdut.line_a) gt v(xdut.q)) - (v(xdut.line_a) lt v(xdut.q)))
let x2 = @m.xdut.xint.xmx2.msky130_fd_pr__nfet_01v8[id] * ((v(xdut.line_b) gt v(xdut.q)) - (v(xdut.line_b) lt v(xdut.q)))
let x4 = @m.xdut.xint.xmx4.msky130_fd_pr__nfet_01v8[id] * ((v(xdut.line_b) gt v(xdut.p)) - (v(xdut.line_b) lt v(xdut.p)))
let line_a = @m.xdut.xint.xmka.msky130_fd_pr__pfet_01v8[id] - x1 - x3 - @m.xdut.xint.xmclpa.msky130_fd_pr__nfet_01v8[id]
let line_b = @m.xdut.xint.xmkb.msky130_fd_pr__pfet_01v8[id] - x2 - x4 - @m.xdut.xint.xmclpb.msky130_fd_pr__nfet_01v8[id]
let high = v(vdd) / 2
let i24 = (v(cala24) gt high) * line_a + (v(calb24) gt high) * line_b
let i25 = (v(cala25) gt high) * line_a + (v(calb25) gt high) * line_b
let i54 = (v(cala54) gt high) * line_a + (v(calb54) gt high) * line_b

let ipos = -i(vcmp)
let ineg = -i(vcmn)
let code = (v(d1) gt high) + (v(d2) gt high) + (v(d3) gt high) + (v(d4) gt high) + (v(d5) gt high) + (v(d6) gt high) + (v(d7) gt high) + (v(d8) gt high) + (v(d9) gt high) + (v(d10) gt high) + (v(d11) gt high) + (v(d12) gt high) + (v(d13) gt high) + (v(d14) gt high) + (v(d15) gt high)
set wr_singlescale
set wr_vecnames
let pq = v(xdut.q) - v(xdut.p)
wrdata top.txt clk pq cal_done cmp_clk cmp_out cala24 cala25 cala54 calb24 calb25 calb54 sel24 sel25 code ipos ineg i24 i25 i54 cell1_now cell2_now cell3_now cell4_now cell5_now cell6_now cell7_now cell8_now cell9_now cell10_now cell11_now cell12_now cell13_now cell14_now cell15_now
.endc
