WOOSA error charge and delay of code steps around mid code

.include ../cells/woosa_core.spice
.include core.inc
.include ties_conversion.inc
.include fixture.inc
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* conversion clock, 50 % points at 2 ns + k 4 ns
vclk clk_source vss pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_source clk 50

* codes 7, 8, 7, 8, 7, 10, 7 from the edges at 14, 26, 38, 50, 62 and 74 ns, each held three periods. Each
* code line changes 2 ns before its edge and reaches its cells through a driver's 500 ohm. Cell 8 has a line
* of its own and joins cells 9 and 10 in the three-cell steps.
vhigh high vss {vdd}
vlow low vss 0
vcell8 cell8 vss pwl(0 0 12n 0 12.1n {vdd} 24n {vdd} 24.1n 0 36n 0 36.1n {vdd} 48n {vdd} 48.1n 0 60n 0 60.1n {vdd}
+ 72n {vdd} 72.1n 0)
vmulti multi vss pwl(0 0 60n 0 60.1n {vdd} 72n {vdd} 72.1n 0)
rd1 high d1 500
rd2 high d2 500
rd3 high d3 500
rd4 high d4 500
rd5 high d5 500
rd6 high d6 500
rd7 high d7 500
rd8 cell8 d8 500
rd9 multi d9 500
rd10 multi d10 500
rd11 low d11 500
rd12 low d12 500
rd13 low d13 500
rd14 low d14 500
rd15 low d15 500

.control
set num_threads=1
set period = 4e-9
compose edges values 14e-9 26e-9 38e-9 50e-9 62e-9 74e-9
compose cells values 1 1 1 1 3 3

* The error charge is a small difference of large integrals. With reltol at 1e-4 and 50 ps steps it moves
* by less than 0.2 fC against 10 ps steps at the default tolerance, in half the time.
option reltol=1e-4
save clk vdd vcmp#branch vcmn#branch
tran 5p 86.5n 0 50p
let idiff = i(vcmn) - i(vcmp)
let half_supply = v(vdd)[0] / 2
set half_supply = "$&half_supply"

* For each step, the clock edge at the core's input, the settled levels over the period before the edge and
* the last period before the next one, the charge over the period after the edge, and the 50 % point. Every
* measure has a name of its own, so that a failed one leaves no value behind and each result prints once.
let before = vector(6) * 0
let after = vector(6) * 0
let charge = vector(6) * 0
let delays = vector(6) * 0
foreach step 1 2 3 4 5 6
  let index = $step - 1
  let search = edges[index] - 1e-9
  meas tran clk_edge_$step when v(clk)=$half_supply rise=1 td=$&search
  let clk_edge = clk_edge_$step
  let previous = clk_edge - $period
  let settled = clk_edge + 2 * $period
  let next = clk_edge + 3 * $period
  let period_end = clk_edge + $period
  meas tran level_before_$step avg idiff from=$&previous to=$&clk_edge
  meas tran level_after_$step avg idiff from=$&settled to=$&next
  meas tran area_$step integ idiff from=$&clk_edge to=$&period_end
  let half_level = (level_before_$step + level_after_$step) / 2
  meas tran half_time_$step when idiff=$&half_level cross=1 td=$&clk_edge
  let before[index] = level_before_$step
  let after[index] = level_after_$step
  let charge[index] = area_$step
  let delays[index] = half_time_$step - clk_edge
end

* The ideal step follows the edge by the mean delay of the single-cell steps, up and down, so a delay
* common to both directions leaves no error. The error is per switched cell, in the differential current.
let steps = after - before
let delay = mean(delays[0,3])
let errors = (charge - before * $period - steps * ($period - delay)) / cells
let glitch_up_fc = 1e15 * (errors[0] + errors[2]) / 2
let glitch_down_fc = 1e15 * (errors[1] + errors[3]) / 2
let glitch_multi_up_fc = 1e15 * errors[4]
let glitch_multi_down_fc = 1e15 * errors[5]
let delay_ps = 1e12 * delay
let unit_step_ua = 1e6 * (steps[0] - steps[1] + steps[2] - steps[3]) / 4
echo glitch_up_fc = $&glitch_up_fc
echo glitch_down_fc = $&glitch_down_fc
echo glitch_multi_up_fc = $&glitch_multi_up_fc
echo glitch_multi_down_fc = $&glitch_multi_down_fc
echo delay_ps = $&delay_ps
echo unit_step_ua = $&unit_step_ua
.endc
