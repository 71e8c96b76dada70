WOOSA output current noise of the DAC at a static code, a .noise estimate

.include ../cells/woosa_bias.spice
.include array.inc
.include ties_conversion.inc
.include fixture.inc

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

xbias vdd vss iref vb vc woosa_bias

* steering pairs hold code 8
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

* Noise is referred to a current between the outputs. The source carries no current and changes nothing.
iin outp outn dc 0 ac 1

* circuit temperature, for kT
btemperature temperature vss v=temper

.control
set num_threads=1

* At code 8 the differential current is one unit, which scales the bias noise to a gain noise.
op
let differential = abs(i(vcmn) - i(vcmp))
let loop_resistance = (v(hp) - v(outp)) / i(vcmp) + (v(hn) - v(outn)) / i(vcmn)
let load_thermal = 4 * 1.380649e-23 * (v(temperature) + 273.15) / abs(loop_resistance)
set differential = "$&differential"
set load_thermal = "$&load_thermal"

noise v(outp, outn) iin dec 20 10 100meg 1
destroy $curplot

* Contributions as differential current densities (A^2/Hz). The bias is common to every unit and the
* loads are the bench's, so each is taken out by device name, and the fifteen units share the rest.
let f = frequency
let gain2 = (onoise_spectrum / inoise_spectrum)^2
let loads = (onoise_r.xrp.rsky130_fd_pr__res_generic_po^2 + onoise_r.xrn.rsky130_fd_pr__res_generic_po^2) / gain2
let bias = onoise_r.xbias.xrsense.rsky130_fd_pr__res_generic_po^2
foreach device xm1.msky130_fd_pr__nfet_01v8 xm2.msky130_fd_pr__nfet_01v8 xmcr.msky130_fd_pr__nfet_01v8 xmcr1.msky130_fd_pr__nfet_01v8 xmcr2.msky130_fd_pr__nfet_01v8 xmd1.msky130_fd_pr__pfet_01v8 xmd2.msky130_fd_pr__pfet_01v8 xmnb.msky130_fd_pr__nfet_01v8 xmnd.msky130_fd_pr__nfet_01v8 xmo.msky130_fd_pr__pfet_01v8 xmo2.msky130_fd_pr__pfet_01v8 xmpc.msky130_fd_pr__pfet_01v8 xmpg.msky130_fd_pr__pfet_01v8 xmpn.msky130_fd_pr__pfet_01v8 xmq1.msky130_fd_pr__nfet_01v8 xmq2.msky130_fd_pr__nfet_01v8 xms.msky130_fd_pr__nfet_01v8 xmt.msky130_fd_pr__nfet_01v8 xmx1.msky130_fd_pr__pfet_01v8 xmx2.msky130_fd_pr__pfet_01v8 xref.xm1.msky130_fd_pr__nfet_01v8 xref.xm2.msky130_fd_pr__nfet_01v8 xref.xm3.msky130_fd_pr__nfet_01v8
  let bias = bias + onoise.m.xbias.$device^2
end
* iin between the outputs moves I_p - I_n by twice its value, and a unit's current moves it by its own, so
* the densities are doubled to give each unit's own current noise and I_p - I_n
let bias = 4 * bias / gain2
let output = 4 * (inoise_spectrum^2 - loads)
let unit = (output - bias) / 15

* band of 10 kHz to 10 MHz, points 60 to 120 of the sweep, by trapezoids
let lower = f[60,119]
let upper = f[61,120]
let width = upper - lower
let band = upper[59] - lower[0]
let unit_area = mean(width * (unit[60,119] + unit[61,120]) / 2) * 60
let bias_area = mean(width * (bias[60,119] + bias[61,120]) / 2) * 60
let unit_noise_pa = 1e12 * sqrt(unit_area / band)
let bias_noise_ppm = 1e6 * sqrt(bias_area / band) / $differential

* whole band from 10 Hz, points 0 to 120
let output_area = mean((f[1,120] - f[0,119]) * (output[0,119] + output[1,120]) / 2) * 120
let dac_noise_na = 1e9 * sqrt(output_area)

* The kit's poly resistors must make their thermal noise, or the subtraction above means nothing.
let load_noise_ratio = loads[120] / $load_thermal
if (load_noise_ratio lt 0.8) or (load_noise_ratio gt 1.25)
  echo error: the load resistors make $&load_noise_ratio of their thermal noise
end

* Flicker corner of a unit, where it reaches twice its white floor, on the log grid up to 1 MHz. Above
* that the switch and cascode noise rises on the cell node's capacitance.
let floor = vecmin(unit[0,100])
let above = unit[0,100] gt 2 * floor
let last_above = mean(above) * 101 - 1
set last_above = "$&last_above"
let next = $last_above + 1
set next = "$&next"
let fraction = ln(unit[$last_above] / (2 * floor)) / ln(unit[$last_above] / unit[$next])
let unit_flicker_corner_khz = 1e-3 * f[$last_above] * (f[$next] / f[$last_above])^fraction

echo unit_noise_pa = $&unit_noise_pa
echo bias_noise_ppm = $&bias_noise_ppm
echo unit_flicker_corner_khz = $&unit_flicker_corner_khz
echo dac_noise_na = $&dac_noise_na
echo load_noise_ratio = $&load_noise_ratio
.endc
