.include array.inc
.include ties_cal.inc
.include fixture.inc

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* bias, integrator and comparator as in the core
xbias vdd vss iref vb vc woosa_bias
xint vdd vss vb line_a line_b p q int_en int_rst int_swap int_chop cm cm woosa_integrator
xcmp vdd vss q p cmp_clk cmp_out woosa_comparator
rcmp cmp_out vss 1meg

* steering pairs hold code 8, as the latches do while the search stops the clock
xsteer1 c1 vdd vss outp outn vss woosa_steer
xsteer2 c2 vdd vss outp outn vss woosa_steer
xsteer3 c3 vdd vss outp outn vss woosa_steer
xsteer4 c4 vdd vss outp outn vss woosa_steer
xsteer5 c5 vdd vss outp outn vss woosa_steer
xsteer6 c6 vdd vss outp outn vss woosa_steer
xsteer7 c7 vdd vss outp outn vss woosa_steer
xsteer8 c8 vdd vss outp outn vss woosa_steer
xsteer9 c9 vss vdd outp outn vss woosa_steer
xsteer10 c10 vss vdd outp outn vss woosa_steer
xsteer11 c11 vss vdd outp outn vss woosa_steer
xsteer12 c12 vss vdd outp outn vss woosa_steer
xsteer13 c13 vss vdd outp outn vss woosa_steer
xsteer14 c14 vss vdd outp outn vss woosa_steer
xsteer15 c15 vss vdd outp outn vss woosa_steer

* trim into candidate 24's drain (named as the array's extraction names it), so it follows the candidate through the swap. A positive trim lowers what
* the candidate draws from its line. Position 4 has no select switch on, as while the search works on it.
.param trim=0 candidate_x=1
itrim vss xarray.xc24_d {trim}

* The SR latch has no reset. It starts opposite to the expected decision, so a strobe that decides nothing
* counts as wrong.
.param latch_start=0
.ic v(xcmp.q)={latch_start*vdd} v(xcmp.qb)={(1-latch_start)*vdd}

* one comparison of 136 cycles of 32 ns: reset 0 to 128 ns, phase 1 to 2176 ns, phase 2 to 4224 ns, then the
* strobe. candidate_x = 1 makes candidate 24 source X (line a in phase 1), 0 makes it Y.
.param on={vdd}
vcala24 cala24_source vss pwl(0 {on*candidate_x} 2176n {on*candidate_x} 2176.1n {on*(1-candidate_x)} 4224n {on*(1-candidate_x)} 4224.1n 0)
vcalb24 calb24_source vss pwl(0 {on*(1-candidate_x)} 2176n {on*(1-candidate_x)} 2176.1n {on*candidate_x} 4224n {on*candidate_x} 4224.1n 0)
vcala54 cala54_source vss pwl(0 {on*(1-candidate_x)} 2176n {on*(1-candidate_x)} 2176.1n {on*candidate_x} 4224n {on*candidate_x} 4224.1n 0)
vcalb54 calb54_source vss pwl(0 {on*candidate_x} 2176n {on*candidate_x} 2176.1n {on*(1-candidate_x)} 4224n {on*(1-candidate_x)} 4224.1n 0)
rcala24 cala24_source cala24 1k
rcalb24 calb24_source calb24 1k
rcala54 cala54_source cala54 1k
rcalb54 calb54_source calb54 1k
vint_en int_en_source vss pwl(0 {on} 4224n {on} 4224.1n 0)
vint_rst int_rst_source vss pwl(0 {on} 128n {on} 128.1n 0)
vint_swap int_swap_source vss pwl(0 0 2176n 0 2176.1n {on})
vint_chop int_chop_source vss pulse(0 {on} 256n 100p 100p 127.9n 256n 16)
vcmp_clk cmp_clk_source vss pwl(0 0 4224n 0 4224.1n {on})
rint_en int_en_source int_en 1k
rint_rst int_rst_source int_rst 1k
rint_swap int_swap_source int_swap 1k
rint_chop int_chop_source int_chop 1k
rcmp_clk cmp_clk_source cmp_clk 1k
* Every operating point of this bench needs gmin stepping, so the direct Newton attempt is skipped.
.options klu noopiter

.control
set num_threads=1

* what the array sinks from each line, from the integrator's devices on it, in reset. The kit's models give
* the magnitude of a channel current whichever way it flows, so the crossing switches take their sign from
* their terminals.
set sink_a = "(abs(@m.xint.xmka.msky130_fd_pr__pfet_01v8[id]) + (((v(p) - v(line_a)) gt 0) - ((v(p) - v(line_a)) lt 0)) * abs(@m.xint.xmx1.msky130_fd_pr__nfet_01v8[id]) + (((v(q) - v(line_a)) gt 0) - ((v(q) - v(line_a)) lt 0)) * abs(@m.xint.xmx3.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xint.xmclpa.msky130_fd_pr__nfet_01v8[id]))"
set sink_b = "(abs(@m.xint.xmkb.msky130_fd_pr__pfet_01v8[id]) + (((v(q) - v(line_b)) gt 0) - ((v(q) - v(line_b)) lt 0)) * abs(@m.xint.xmx2.msky130_fd_pr__nfet_01v8[id]) + (((v(p) - v(line_b)) gt 0) - ((v(p) - v(line_b)) lt 0)) * abs(@m.xint.xmx4.msky130_fd_pr__nfet_01v8[id]) - abs(@m.xint.xmclpb.msky130_fd_pr__nfet_01v8[id]))"

* candidate minus reference, taken with the candidate on each line in turn, so that the lines' own leakage
* and any error of the line measurement cancel. The deck starts with no trim and the candidate as X.
op
let split = ($sink_a - $sink_b) * 1e9
let reference_ua = $sink_b * 1e6
let supply = v(vdd)
set split_x = "$&split"
set reference_ua = "$&reference_ua"
set supply = "$&supply"
alterparam candidate_x=0
reset
op
let split_y = ($sink_b - $sink_a) * 1e9
let difference_na = ($split_x + split_y) / 2
let line_offset_na = ($split_x - split_y) / 2
echo reference_ua = $reference_ua
echo candidate_minus_reference_na = $&difference_na
echo line_offset_na = $&line_offset_na
set difference = "$&difference_na"
set line_offset = "$&line_offset_na"

* four comparisons: the candidate as X and as Y, 20 nA above and below the reference. The counters start
* at their worst and only a finished measurement lowers them, so a failed one is counted.
set wrong = 4
set same_sign = 2
set case = 0
foreach x 1 0
  set strobe_above = 0
  foreach side 1 -1
    let case = $case + 1
    set case = "$&case"
    let expected = (2 * $x - 1) * $side
    let latch_start = expected lt 0
    let trim_na = $difference - $side * 20
    set trim_na = "$&trim_na"
    let trim = trim_na * 1e-9
    set trim = "$&trim"
    set latch_start = "$&latch_start"
    set expected = "$&expected"
    alterparam candidate_x = $x
    alterparam trim = $trim
    alterparam latch_start = $latch_start
    reset

    * trim check at the lines
    op
    let achieved_na = ($sink_a - $sink_b) * 1e9 - $line_offset
    if $x = 0
      let achieved_na = ($sink_b - $sink_a) * 1e9 + $line_offset
    end
    let error_na = abs(achieved_na - $side * 20)
    set error_now = "$&error_na"
    set error{$case} = "$&error_na"

    * The step may grow to one cycle between the chopper edges, where P and Q only ramp. The earlier 4 ns
    * limit held over half of the time points at that limit, and lifting it moved no figure by 0.002 mV.
    save p q cmp_out
    tran 1n 4352n 0 32n
    let differential = v(q) - v(p)
    meas tran strobe_v find differential at=4222n
    meas tran phase1_v find differential at=2174n
    meas tran decision_v find v(cmp_out) at=4340n
    let strobe_mv = strobe_v * 1e3
    let margin_mv = $expected * strobe_mv
    let phase1_mv = $expected * phase1_v * 1e3
    let decision = decision_v gt $supply / 2
    let right = decision eq ($expected gt 0)
    let wrong = $wrong - right
    set wrong = "$&wrong"
    echo case{$case}_candidate_x = $x
    echo case{$case}_trim_na = $trim_na
    echo case{$case}_trim_error_na = $error_now
    echo case{$case}_strobe_mv = $&strobe_mv
    echo case{$case}_margin_mv = $&margin_mv
    echo case{$case}_phase1_mv = $&phase1_mv
    echo case{$case}_decision = $&decision
    set strobe{$case} = "$&strobe_mv"
    set margin{$case} = "$&margin_mv"
    if $side = 1
      set strobe_above = "$&strobe_mv"
    else
      let opposite = ($strobe_above * strobe_mv) lt 0
      let same_sign = $same_sign - opposite
      set same_sign = "$&same_sign"
    end
    destroy all
  end
end

* separation of the +20 and -20 nA results of each role
let separation_x_mv = $strobe1 - $strobe2
let separation_y_mv = $strobe4 - $strobe3
compose margins values $margin1 $margin2 $margin3 $margin4
compose errors values $error1 $error2 $error3 $error4
let margin_mv = vecmin(margins)
let trim_error_na = vecmax(errors)
echo separation_x_mv = $&separation_x_mv
echo separation_y_mv = $&separation_y_mv
echo margin_mv = $&margin_mv
echo trim_error_na = $&trim_error_na
echo same_sign = $same_sign
echo wrong = $wrong
.endc
