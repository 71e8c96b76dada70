WOOSA bias loop gain and recovery from a candidate kick

.include ../cells/woosa_core.spice
.include core.inc
.include ties_startup.inc
.include fixture.inc

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p
rclk clk vss 1k
vcode code vss 0
.include code_bus.inc

* conversion state, with candidate 0 of position 0 opened at 1 us and closed again at 4 us. The bias
* recovers in about 0.5 us, so each side is held six times as long, and the reference means of its last
* 0.5 us come after the tail.
vsel sel_source vss pwl(0 {vdd} 1u {vdd} 1.0002u 0 4u 0 4.0002u {vdd})
rsel sel_source sel0 1k
rcala cala54 vss 1k
rcalb calb0 vss 1k
ren int_en vss 1k
rrst int_rst vss 1k

* a unit outside the array, on the real vb and vc, with its drain at the lowest output
xprobe probe_drain xdut.vb xdut.vc vss woosa_unit
vprobe probe_drain vss dc 0.7 ac 0

* loop break at the gate of the buffer's feedback input, closed by 1 F in the ac pass only
cinj xdut.xbias.sense inj 1e-18
vinj inj vss dc 0 ac 1

.control
set num_threads=1

* operating point and output resistance of the probe unit, small signal at 10 Hz
op
let cascode_gate_v = v(xdut.vc)
let unit_gate_v = v(xdut.vb)
let buffer_offset_mv = (v(xdut.vb) - v(iref)) * 1e3
* supply current of the bias, the sum of its pfets
let bias_supply = 0
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmpg.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmpn.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmpc.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmd1.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmd2.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmx1.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmx2.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmo.msky130_fd_pr__pfet_01v8[id])
let bias_supply = bias_supply + abs(@m.xdut.xbias.xmo2.msky130_fd_pr__pfet_01v8[id])
let bias_supply_ua = bias_supply * 1e6
print cascode_gate_v unit_gate_v buffer_offset_mv bias_supply_ua
alter vprobe acmag=1
ac lin 1 10 10
let unit_rout_mohm = 1 / abs(i(vprobe)) / 1e6
print unit_rout_mohm
alter vprobe acmag=0
destroy all

* kick: unit current of cell 1 at its steering switches
save @m.xdut.xsteer1.xmp.msky130_fd_pr__nfet_01v8[id] @m.xdut.xsteer1.xmn.msky130_fd_pr__nfet_01v8[id] xdut.vb xdut.xbias.sense
tran 5n 7u 0 5n
let unit = @m.xdut.xsteer1.xmp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xsteer1.xmn.msky130_fd_pr__nfet_01v8[id]
meas tran unit_open avg unit from=3.5u to=4u
meas tran unit_closed avg unit from=6.5u to=7u
let open_error = abs(unit / unit_open - 1) * (time gt 1u) * (time lt 4u)
let close_error = abs(unit / unit_closed - 1) * (time gt 4u)
* last time outside 0.1 %, or the event itself when the current never leaves the band
let open_last = vecmax((open_error gt 1e-3) * time)
let close_last = vecmax((close_error gt 1e-3) * time)
let open_us = max(open_last - 1u, 0) * 1e6
let close_us = max(close_last - 4u, 0) * 1e6
let kick_recovery_us = max(open_us, close_us)
let open_peak_pct = vecmax(open_error) * 100
let close_peak_pct = vecmax(close_error) * 100
let unit_ua = unit_closed * 1e6
print unit_ua open_us close_us kick_recovery_us open_peak_pct close_peak_pct
destroy all

* loop gain with the full conversion load on vb
alter cinj capacitance=1
alter @r.xdut.xbias.xrsense.rsky130_fd_pr__res_generic_po[resistance]=1e12
ac dec 40 1 1g
let loop = -v(xdut.vb) / v(xdut.xbias.sense)
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac unity when loop_db=0 fall=1
meas ac phase_at_unity find loop_phase at=unity
let phase_margin_deg = 180 + phase_at_unity
* a loop that starts near 180 degrees is positive feedback and must not pass
if real(loop[0]) le 0
  let phase_margin_deg = -180
end
let loop_gain_dc_db = loop_db[0]
let unity_gain_khz = unity / 1e3
print phase_margin_deg loop_gain_dc_db unity_gain_khz
.endc

.end
