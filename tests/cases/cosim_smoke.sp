* woosa_search through d_cosim, first comparison of the two-candidate search

.param vdd=1.8
.param period=32n
* the logic leaves its reset on the edge at 112 ns and samples the start first at 144 ns, and the first
* comparison begins 34 cycles later, on the edge at 1232 ns
.param t_start={38*period + 16n}

vvdd vdd 0 {vdd}
* calibration clock: a digital source, since it drives only the event-driven logic
vcal_rate cal_rate 0 0
acal_clk cal_rate cal_clk_dig cal_clock
.model cal_clock d_osc cntl_array=[-1 1] freq_array=[31.25e6 31.25e6] duty_cycle=0.5 init_phase=0 rise_delay=100p fall_delay=100p
vrst_n rst_n_src 0 pwl(0 0 60n 0 60.1n {vdd})
rrst_n rst_n_src rst_n 1k
vcal_start cal_start_src 0 pwl(0 0 100n 0 100.1n {vdd})
rcal_start cal_start_src cal_start 1k
rcmp_out vdd cmp_out 1k

.model woosa_search_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/woosa_search_top.vvp"]
+ delay=0.5n
.include $ROOT/benches/search_cosim.inc

.save v(clk_en) v(int_en) v(int_rst) v(int_swap) v(int_chop) v(cmp_clk) v(cal_done)
+ v(sel0) v(sel24) v(sel25) v(cala24) v(calb24) v(cala25) v(cala54) v(calb54)
.tran 1n 5.7u

* sequence
.meas tran t_clk_en_fall when v(clk_en)={vdd/2} fall=1
.meas tran t_int_rst_rise when v(int_rst)={vdd/2} rise=1
.meas tran t_int_rst_fall when v(int_rst)={vdd/2} fall=1
.meas tran t_int_chop_rise when v(int_chop)={vdd/2} rise=1
.meas tran t_int_swap_rise when v(int_swap)={vdd/2} rise=1
.meas tran t_int_en_fall when v(int_en)={vdd/2} fall=1
.meas tran t_cmp_clk_rise when v(cmp_clk)={vdd/2} rise=1
.meas tran t_cmp_clk_fall when v(cmp_clk)={vdd/2} fall=1
.meas tran t_next_rise when v(int_rst)={vdd/2} rise=2

* switch bits: X is candidate 24, Y the reference, then candidate 25 is next
.meas tran t_sel24_fall when v(sel24)={vdd/2} fall=1
.meas tran t_cala24_rise when v(cala24)={vdd/2} rise=1
.meas tran t_calb54_rise when v(calb54)={vdd/2} rise=1
.meas tran t_calb24_rise when v(calb24)={vdd/2} rise=1
.meas tran t_cala54_rise when v(cala54)={vdd/2} rise=1
.meas tran t_cala25_rise when v(cala25)={vdd/2} rise=1
.meas tran sel0_min min v(sel0) from=100n to=5.7u
.meas tran sel25_max max v(sel25) from=100n to=5.7u
.meas tran cal_done_max max v(cal_done) from=100n to=5.7u

.meas tran cosim_failures param='(abs(t_clk_en_fall - t_start) > period)
+ + (abs(t_int_rst_rise - t_start) > period)
+ + (abs(t_int_rst_fall - t_start - 4*period) > period)
+ + (abs(t_int_chop_rise - t_start - 8*period) > period)
+ + (abs(t_int_swap_rise - t_start - 68*period) > period)
+ + (abs(t_int_en_fall - t_start - 132*period) > period)
+ + (abs(t_cmp_clk_rise - t_start - 132*period) > period)
+ + (abs(t_cmp_clk_fall - t_start - 136*period) > period)
+ + (abs(t_next_rise - t_start - 136*period) > period)
+ + (abs(t_sel24_fall - t_start) > period)
+ + (abs(t_cala24_rise - t_start) > period)
+ + (abs(t_calb54_rise - t_start) > period)
+ + (abs(t_calb24_rise - t_start - 68*period) > period)
+ + (abs(t_cala54_rise - t_start - 68*period) > period)
+ + (abs(t_cala25_rise - t_start - 136*period) > period)
+ + (sel0_min < 0.9*vdd) + (sel25_max > 0.1*vdd) + (cal_done_max > 0.1*vdd)'

.control
set num_threads=1
.endc

.end
