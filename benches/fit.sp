WOOSA static transfer: cell currents at vcm and a loaded code sweep in one draw

.include ../cells/woosa_core.spice
.include core.inc
.include ties_conversion.inc
.include fixture.inc

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* a hold is a whole number of clock periods, and the first one starts at the edge at 2 ns
.param periods=2
.param lead=1
.param span={periods * 4n}

* conversion clock, 50 % points at 2 ns + k 4 ns
vclk clk_source vss pulse(0 {vdd} 1.975n 50p 50p 1.95n 4n)
rclk clk_source clk 50

* thermometer sweep, one cell more at each hold from hold lead + 1, each bit set mid-period
vcode1 code1 vss pwl(0 0 {(lead + 1) * span} 0 {(lead + 1) * span + 100p} {vdd})
rd1 code1 d1 500
vcode2 code2 vss pwl(0 0 {(lead + 2) * span} 0 {(lead + 2) * span + 100p} {vdd})
rd2 code2 d2 500
vcode3 code3 vss pwl(0 0 {(lead + 3) * span} 0 {(lead + 3) * span + 100p} {vdd})
rd3 code3 d3 500
vcode4 code4 vss pwl(0 0 {(lead + 4) * span} 0 {(lead + 4) * span + 100p} {vdd})
rd4 code4 d4 500
vcode5 code5 vss pwl(0 0 {(lead + 5) * span} 0 {(lead + 5) * span + 100p} {vdd})
rd5 code5 d5 500
vcode6 code6 vss pwl(0 0 {(lead + 6) * span} 0 {(lead + 6) * span + 100p} {vdd})
rd6 code6 d6 500
vcode7 code7 vss pwl(0 0 {(lead + 7) * span} 0 {(lead + 7) * span + 100p} {vdd})
rd7 code7 d7 500
vcode8 code8 vss pwl(0 0 {(lead + 8) * span} 0 {(lead + 8) * span + 100p} {vdd})
rd8 code8 d8 500
vcode9 code9 vss pwl(0 0 {(lead + 9) * span} 0 {(lead + 9) * span + 100p} {vdd})
rd9 code9 d9 500
vcode10 code10 vss pwl(0 0 {(lead + 10) * span} 0 {(lead + 10) * span + 100p} {vdd})
rd10 code10 d10 500
vcode11 code11 vss pwl(0 0 {(lead + 11) * span} 0 {(lead + 11) * span + 100p} {vdd})
rd11 code11 d11 500
vcode12 code12 vss pwl(0 0 {(lead + 12) * span} 0 {(lead + 12) * span + 100p} {vdd})
rd12 code12 d12 500
vcode13 code13 vss pwl(0 0 {(lead + 13) * span} 0 {(lead + 13) * span + 100p} {vdd})
rd13 code13 d13 500
vcode14 code14 vss pwl(0 0 {(lead + 14) * span} 0 {(lead + 14) * span + 100p} {vdd})
rd14 code14 d14 500
vcode15 code15 vss pwl(0 0 {(lead + 15) * span} 0 {(lead + 15) * span + 100p} {vdd})
rd15 code15 d15 500

* Both outputs are held through 1 mohm for the first run and let go with 1 Tohm for the second. The held
* level is vcm except in the hold before the sweep and the hold after it, which sit 30 mV lower for the
* output conductance and the load resistor. The level steps half a nanosecond into a hold, so the charge of
* the output capacitors falls outside every hold's last period, where the currents are read.
.param hold=1m
.param low={vcm - 0.03}
vholdp holdp vss pwl(0 {low} {lead * span + 2.5n} {low} {lead * span + 2.6n} {vcm}
+ {(lead + 16) * span + 2.5n} {vcm} {(lead + 16) * span + 2.6n} {low})
vholdn holdn vss pwl(0 {low} {lead * span + 2.5n} {low} {lead * span + 2.6n} {vcm}
+ {(lead + 16) * span + 2.5n} {vcm} {(lead + 16) * span + 2.6n} {low})
rholdp holdp outp {hold}
rholdn holdn outn {hold}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save clk outp outn hp hn vcmp#branch vcmn#branch vholdp#branch vholdn#branch

* held: 18 holds of 2 periods, code 0 low, code 0 to 15 at vcm, code 15 low
tran 5p 146.2n 0 20p
let ipos = -(vcmp#branch + vholdp#branch)
let ineg = -(vcmn#branch + vholdn#branch)
let iloadp = -vcmp#branch
let iloadn = -vcmn#branch
meas tran held_full_scale avg ipos from=134n to=138n
let held_full_scale_ua = held_full_scale * 1e6
print held_full_scale_ua
wrdata fit_held.txt clk outp outn hp hn ipos ineg iloadp iloadn

* loaded: 16 holds of 3 periods, code 0 to 15
alterparam hold=1T
alterparam periods=3
alterparam lead=0
reset
tran 5p 194.2n 0 20p
let ipos = -(vcmp#branch + vholdp#branch)
let ineg = -(vcmn#branch + vholdn#branch)
let iloadp = -vcmp#branch
let iloadn = -vcmn#branch
meas tran loaded_full_scale avg ipos from=190n to=194n
let loaded_full_scale_ua = loaded_full_scale * 1e6
print loaded_full_scale_ua
wrdata fit_loaded.txt clk outp outn hp hn ipos ineg iloadp iloadn
.endc
