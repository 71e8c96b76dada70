WOOSA start-up from a supply ramp

.include ../cells/woosa_core.spice
.include core.inc
.include ties_startup.inc
.include fixture.inc
.options klu

* supply and reference ramp together over 1 us, so the reference never drives a dead bias
vsup vdd 0 pwl(0 0 1u {vdd})
vgnd vss 0 0
iref vss iref pwl(0 0 1u 20u)
cpin iref vss 2p
* no conversion clock during start-up
rclk clk vss 1k
vcode code vss 0
.include code_bus.inc

* integrator reset with the reference on line a and candidate 1 on line b, so both the sources and the common-mode loop run
.control
save xdut.p xdut.q @m.xdut.xarray.xo1.xm1.msky130_fd_pr__nfet_01v8[id]
tran 10n 40u 0 20n
let unit = @m.xdut.xarray.xo1.xm1.msky130_fd_pr__nfet_01v8[id]
let cm = (v(xdut.p) + v(xdut.q)) / 2
meas tran unit_final find unit at=39.9u
meas tran cm_final find cm at=39.9u
let unit_error = abs(unit / unit_final - 1)
let cm_error = abs(cm - cm_final)
meas tran t_unit when unit_error=0.01 cross=last
meas tran t_cm when cm_error=0.01 cross=last
let t_unit_us = (t_unit - 1u) * 1e6
let t_cm_us = (t_cm - 1u) * 1e6
let t_settle_us = t_unit_us
if t_cm_us > t_unit_us
  let t_settle_us = t_cm_us
end
let unit_final_ua = unit_final * 1e6
print unit_final_ua cm_final t_unit_us t_cm_us t_settle_us
.endc
