woosa_integrator common-mode loop gain

.param chop=0

vdd vdd 0 {vdd}

* bench reference and unit cascode gate
iref vdd vb 20u
xmref vb vb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
vcas vcs 0 1.0
rcas vcs vc 1k

* unit sources and wire load on the lines
xmxs xs vb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmxc line_a vc xs 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmys ys vb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmyc line_b vc ys 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
cla line_a 0 0.3p
clb line_b 0 0.3p

* controls
ven en_s 0 {vdd}
ren en_s en 1k
vrst rst_s 0 0
rrst rst_s rst 1k
vswap swap_s 0 0
rswap swap_s swap 1k
vchop chop_s 0 {chop*vdd}
rchop chop_s chop 1k

xdut vdd 0 vb line_a line_b p q en rst swap chop cm_out cm_in woosa_integrator

* loop broken at the load gates
lbreak cm_out cm_in 1g
cinj cm_in inj 1
vinj inj 0 dc 0 ac 1

* A second integrator held in reset carries the load gates that cm_out drives in the closed loop, so the
* output pole is not lost when the loop is broken.
vrstr rstr_s 0 {vdd}
rrstr rstr_s rstr 1k
xmxsr xsr vb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmxcr rline_a vc xsr 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmysr ysr vb 0 0 sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xmycr rline_b vc ysr 0 sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
clar rline_a 0 0.3p
clbr rline_b 0 0.3p
xreplica vdd 0 vb rline_a rline_b rp rq en rstr swap chop rcm_out cm_out woosa_integrator

.control
set num_threads=1

* one pass per chopper state, figures kept as variables across plots
foreach state 0 1
  set pm_$state = missing
  set gain_$state = missing
  set ugf_$state = missing
  alterparam chop=$state
  reset
  op
  let cm_err = 1000*((v(p)+v(q))/2-v(xdut.rref))
  set cm_err_$state = $&cm_err
  ac dec 50 1 1g
  let loop = -v(cm_out)/v(cm_in)
  let loop_db = db(loop)
  let loop_ph = 180/pi*cph(loop)
  meas ac ugf when loop_db=0 fall=1
  meas ac ph find loop_ph at=ugf
  let pm = 180+ph
* a loop that starts near 180 degrees is positive feedback and must not pass
  if real(loop[0]) le 0
    let pm = -180
  end
  let gain_dc = loop_db[0]
  let ugf_mhz = ugf/1e6
  set pm_$state = $&pm
  set gain_$state = $&gain_dc
  set ugf_$state = $&ugf_mhz
  destroy all
end

let pm_worst = $pm_0
if $pm_1 lt $pm_0
  let pm_worst = $pm_1
end

echo "cmfb_pm_chop0 = $pm_0"
echo "cmfb_pm_chop1 = $pm_1"
echo "phase_margin_deg = $&pm_worst"
echo "loop_gain_dc_db_chop0 = $gain_0"
echo "loop_gain_dc_db_chop1 = $gain_1"
echo "unity_gain_mhz_chop0 = $ugf_0"
echo "unity_gain_mhz_chop1 = $ugf_1"
echo "cm_error_mv_chop0 = $cm_err_0"
echo "cm_error_mv_chop1 = $cm_err_1"
.endc

.end
