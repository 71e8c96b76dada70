first-order step for the settling measurements
* tau = 1 ns, input steps up at 1 ns and down at 31 ns, 25 ps after clk crosses 0.9 V
vin in 0 pulse(0 1 1n 1p 1p 30n 60n)
vclk clk 0 pulse(0 1.8 0.95n 50p 50p 15n 30n)
r1 in out 1k
c1 out 0 1p
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 10p 61n 0 100p
wrdata measure_step.txt v(clk) v(out)
.endc
.end
