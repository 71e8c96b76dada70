WOOSA comparator offset of sixteen copies on one slow input ramp

.include ../cells/woosa_comparator.spice
.include ../cells/woosa_bias.spice
.include ../cells/woosa_integrator.spice
.include ../cells/woosa_candidate.spice
.include ../cells/woosa_unit.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* The integrator sits in reset with a candidate on each line. Its reset level at the operating point sets
* the common mode of the ramp, because the feedback holds P and Q there while integrating.
xbias vdd vss iref vb vc woosa_bias
xint vdd vss vb line_a line_b p q int_en int_rst int_swap int_chop cm cm woosa_integrator
xsource_x vss line_a line_b vss vdd vss vb vc vss woosa_candidate
xsource_y vss line_a line_b vss vss vdd vb vc vss woosa_candidate
vint_en int_en_source vss {vdd}
vint_rst int_rst_source vss {vdd}
vint_swap int_swap_source vss 0
vint_chop int_chop_source vss 0
rint_en int_en_source int_en 1k
rint_rst int_rst_source int_rst 1k
rint_swap int_swap_source int_swap 1k
rint_chop int_chop_source int_chop 1k

* strobe, rising edges at 4 ns + k 10 ns
.param period=10n first=4n strobes=240
vstrobe strobe vss pulse(0 {vdd} {first - 50p} 100p 100p {period/2 - 100p} {period})

* Differential ramp of 0.1 mV a strobe, -12 mV at the first strobe edge. Each input has its own 1 kohm
* and the 2 pF of an integrator node, so that the kickback lands on a capacitor as in the core and settles
* between strobes.
.param incm=0.9 span=24m
vinp inp_source vss pwl(0 {incm - span/4} {first} {incm - span/4} {first + strobes*period} {incm + span/4})
vinn inn_source vss pwl(0 {incm + span/4} {first} {incm + span/4} {first + strobes*period} {incm - span/4})

.include comparator_copies.inc

.control
set num_threads=1

* strobe and ramp, passed to the sources by alterparam
set period = 10e-9
let first = $period / 2 - 1e-9
set first = "$&first"
set strobes = 240
set span = 24e-3
let stop = $first + ($strobes + 1) * $period
set stop = "$&stop"

* input common mode from the integrator's reset level
op
let reset_level = (v(p) + v(q)) / 2
set reset_level = "$&reset_level"
alterparam incm = $reset_level
alterparam period = $period
alterparam first = $first
alterparam strobes = $strobes
alterparam span = $span
reset

save vdd out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
tran $period $stop 0 0.5n
let half_supply = v(vdd)[0] / 2
set half_supply = "$&half_supply"

* The outputs are read on a grid of one period, whose points fall 1 ns after each strobe's falling edge,
* while the SR latch holds the decision. Near its threshold a copy can toggle for a strobe or two, so its
* offset is taken from its number of low decisions, which puts it in the middle of the toggling, and the
* toggling must end within 0.4 mV.
linearize out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
let step = $span / $strobes
let last = $strobes + 1
let before = $strobes - 1
set last = "$&last"
set before = "$&before"
let positions = vector($strobes)
let offsets = vector(16) * 0
let stray = 0
foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
  let decisions = v(out$copy)[1,$last] gt $half_supply
  let flips = abs(decisions[1,$strobes] - decisions[0,$before])
  let first_flip = vecmin(positions + 1e6 * (1 - flips))
  let last_flip = vecmax(positions * flips)
  let low_decisions = length(decisions) * (1 - mean(decisions))
  let stray = stray + (decisions[0] ne 0) + (decisions[$strobes] ne 1) + (last_flip - first_flip gt 4)
  let index = $copy - 1
  let offsets[index] = -$span / 2 + (low_decisions - 0.5) * step
end
if stray > 0
  echo error: $&stray comparators decided outside the ramp or toggled over more than 0.4 mV
end

let offsets_mv = offsets * 1e3
let offset_mean_mv = mean(offsets_mv)
let offset_sigma_mv = sqrt(mean((offsets_mv - offset_mean_mv)^2) * 16 / 15)
let offset_max_mv = vecmax(abs(offsets_mv))
print offsets_mv
echo input_cm_v = $reset_level
echo offset_mean_mv = $&offset_mean_mv
echo offset_sigma_mv = $&offset_sigma_mv
echo offset_max_mv = $&offset_max_mv
.endc
