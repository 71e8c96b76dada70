WOOSA comparator offset of sixteen copies by bisection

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
* the input common mode, because the feedback holds P and Q there while integrating.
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

* strobe, rising edges at 4 ns + k 10 ns, the period must equal the one in the control block
.param period=10n incm=0.9
vstrobe strobe vss pulse(0 {vdd} {period/2 - 1n - 50p} 100p 100p {period/2 - 100p} {period})

.include comparator_copies.inc

.control
set num_threads=1

* With the default truncation tolerance (trtol 7) single offsets moved by up to 0.12 mV against a run at a
* tenth of reltol, because the decision hangs on the charge that each strobe edge moves. trtol 0.7 keeps
* them within one bisection interval of that run. Every operating point needs gmin stepping, so the
* direct Newton attempt is skipped.
option trtol=0.7 noopiter klu

* range, strobes and step
set period = 10e-9
set span = 24e-3
set max_step = 0.5e-9

* bounds of each copy's offset (inp less inn), kept in the constant plot across the transients
let lower = vector(16) * 0 - $span / 2
let upper = vector(16) * 0 + $span / 2
let trial = lower
let low_end = vector(16) * 0
let high_end = vector(16) * 0
let undecided = 0

* input common mode from the integrator's reset level
op
let reset_level = (v(p) + v(q)) / 2
set reset_level = "$&reset_level"

* Steps 1 and 2 put every copy at the bottom and at the top of the range for one strobe. Steps 3 to 12
* halve each copy's interval, from 24 mV down to 0.023 mV. Each halving is a transient of two strobes
* from the operating point, and only the second one decides, because the first strobe from rest misses
* the kickback that a previous decision leaves on the inputs and moved single offsets by up to 0.24 mV.
* The outputs are read 1 ns after the last strobe falls, while the SR latch holds.
foreach step 1 2 3 4 5 6 7 8 9 10 11 12
  if $step = 1
    let trial = lower
  else
    if $step = 2
      let trial = upper
    else
      let trial = (lower + upper) / 2
    end
  end
  foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let index = $copy - 1
    let level_p = $reset_level + trial[index] / 2
    let level_n = $reset_level - trial[index] / 2
    set level_p = "$&level_p"
    set level_n = "$&level_n"
    alter vp$copy dc = $level_p
    alter vn$copy dc = $level_n
  end

  let stop = 2 * $period
  if $step < 3
    let stop = $period
  end
  set stop = "$&stop"
  save vdd out1 out2 out3 out4 out5 out6 out7 out8 out9 out10 out11 out12 out13 out14 out15 out16
  tran $period $stop 0 $max_step
  let last = length(time) - 1
  let half_supply = v(vdd)[0] / 2
  let decisions = vector(16) * 0
  foreach copy 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16
    let index = $copy - 1
    let decisions[index] = v(out$copy)[last] gt half_supply
    let undecided = undecided + (abs(v(out$copy)[last] - half_supply) lt half_supply / 2)
  end

  if $step = 1
    let low_end = decisions
  else
    if $step = 2
      let high_end = decisions
    else
      let upper = decisions * trial + (1 - decisions) * upper
      let lower = (1 - decisions) * trial + decisions * lower
    end
  end
  destroy all
end

* A copy that stays low or high at both ends has its offset outside the range or never decides. The
* figures are then left out, so the run fails.
let stray = 16 * (mean(low_end) + 1 - mean(high_end))
if stray > 0
  echo error: $&stray ends of the range decided the wrong way so an offset is outside the range or a copy never decides
end
if undecided > 0
  echo error: $&undecided outputs were between the logic levels when read
end

let offsets_mv = (lower + upper) / 2 * 1e3
let resolution_mv = vecmax(upper - lower) * 1e3
let offset_mean_mv = mean(offsets_mv)
let offset_sigma_mv = sqrt(mean((offsets_mv - offset_mean_mv)^2) * 16 / 15)
let offset_max_mv = vecmax(abs(offsets_mv))
print offsets_mv
if stray + undecided = 0
  echo input_cm_v = $reset_level
  echo offset_mean_mv = $&offset_mean_mv
  echo offset_sigma_mv = $&offset_sigma_mv
  echo offset_max_mv = $&offset_max_mv
  echo offset_resolution_mv = $&resolution_mv
end
.endc
