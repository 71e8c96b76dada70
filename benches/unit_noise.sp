WOOSA output noise of three unit source designs at the lowest output, a .noise estimate

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p
xbias vdd vss iref vb vc woosa_bias

* Each source's gates are held by bench sources at its replica's voltages, and its drain by a source at the
* lowest output (vcm 100 mV low, full scale in 122 ohm, the steering switch), so the only noise at the
* outputs is the source's own. The output is its drain current through a 1 ohm transresistance.
.param lowest={vcm - 0.1 - 0.037 - 0.02}

* built: two 40/20 in series under the 16/0.5 cascode
xbuilt d1 g1 k1 vss woosa_unit
vgate1 g1 vss dc 0.9 ac 1
vcas1 k1 vss 1.2
vdrain1 d1 vss {lowest}
hout1 out1 vss vdrain1 1

* narrower: two 28/20 in series, an overdrive about 1.2 times the built one's, from its own replica
xn1 x2a g2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn2 x2 g2 x2a vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xn3 d2 k2 x2 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
vgate2 g2 vss dc 0.9 ac 1
vcas2 k2 vss 1.2
vdrain2 d2 vss {lowest}
hout2 out2 vss vdrain2 1
iref2 vdd r2 20u
xr2a r2a r2 vss vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xr2b r2x r2 r2a vss sky130_fd_pr__nfet_01v8 w=28 l=20 ad=8.12 as=8.12 pd=56.58 ps=56.58
xr2c r2 vc r2x vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58

* degenerated: the built devices over a 6 kohm high-resistance poly resistor, about 120 mV at 20 uA
xd1 x3a g3 s3 vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd2 x3 g3 x3a vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xd3 d3 k3 x3 vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrd s3 vss vss sky130_fd_pr__res_high_po w=0.35 l=6
vgate3 g3 vss dc 0.9 ac 1
vcas3 k3 vss 1.2
vdrain3 d3 vss {lowest}
hout3 out3 vss vdrain3 1
iref3 vdd r3 20u
xr3a r3a r3 r3s vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr3b r3x r3 r3a vss sky130_fd_pr__nfet_01v8 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
xr3c r3 vc r3x vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xr3r r3s vss vss sky130_fd_pr__res_high_po w=0.35 l=6

.control
set num_threads=1

* gates from the bias and the replicas
op
let gate1 = v(vb)
let cas = v(vc)
let gate2 = v(r2)
let gate3 = v(r3)
alter vgate1 dc = $&gate1
alter vcas1 dc = $&cas
alter vgate2 dc = $&gate2
alter vcas2 dc = $&cas
alter vgate3 dc = $&gate3
alter vcas3 dc = $&cas
op
let current1 = -1e6 * i(vdrain1)
let current2 = -1e6 * i(vdrain2)
let current3 = -1e6 * i(vdrain3)
echo "built_ua = $&current1"
echo "narrow_ua = $&current2"
echo "degenerated_ua = $&current3"
let margin1 = @m.xbuilt.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xbuilt.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let margin2 = @m.xn2.msky130_fd_pr__nfet_01v8[vds] - @m.xn2.msky130_fd_pr__nfet_01v8[vdsat]
let margin3 = @m.xd2.msky130_fd_pr__nfet_01v8[vds] - @m.xd2.msky130_fd_pr__nfet_01v8[vdsat]
echo "built_source_margin_v = $&margin1"
echo "narrow_source_margin_v = $&margin2"
echo "degenerated_source_margin_v = $&margin3"
let cascode_margin3 = @m.xd3.msky130_fd_pr__nfet_01v8[vds] - @m.xd3.msky130_fd_pr__nfet_01v8[vdsat]
echo "degenerated_cascode_margin_v = $&cascode_margin3"
let resistor_v = v(s3)
echo "degenerated_resistor_v = $&resistor_v"

* density of each source's current noise, rms over 10 kHz to 10 MHz on a linear grid
foreach design 1 2 3
  destroy all
  noise v(out{$design}) vgate{$design} lin 1000 10k 10meg
  destroy $curplot
  let density = 1e12 * sqrt(mean(onoise_spectrum^2))
  let at_4meg = 1e12 * onoise_spectrum[399]
  echo "noise_{$design}_pa = $&density"
  echo "noise_{$design}_at_4meg_pa = $&at_4meg"
end
.endc

.end
