WOOSA static transfer: the model's inputs and a loaded code sweep in one draw

.include ../cells/woosa_core.spice
.include core.inc
.include ties_conversion.inc
.include fixture.inc
.include array_conditions.inc
.options klu

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p

* clock held low
vclk clk_source vss 0
rclk clk_source clk 50

* thermometer code from the deck's code parameter
.param code=0
vcode1 code1 vss {vdd * (code >= 1)}
rd1 code1 d1 500
vcode2 code2 vss {vdd * (code >= 2)}
rd2 code2 d2 500
vcode3 code3 vss {vdd * (code >= 3)}
rd3 code3 d3 500
vcode4 code4 vss {vdd * (code >= 4)}
rd4 code4 d4 500
vcode5 code5 vss {vdd * (code >= 5)}
rd5 code5 d5 500
vcode6 code6 vss {vdd * (code >= 6)}
rd6 code6 d6 500
vcode7 code7 vss {vdd * (code >= 7)}
rd7 code7 d7 500
vcode8 code8 vss {vdd * (code >= 8)}
rd8 code8 d8 500
vcode9 code9 vss {vdd * (code >= 9)}
rd9 code9 d9 500
vcode10 code10 vss {vdd * (code >= 10)}
rd10 code10 d10 500
vcode11 code11 vss {vdd * (code >= 11)}
rd11 code11 d11 500
vcode12 code12 vss {vdd * (code >= 12)}
rd12 code12 d12 500
vcode13 code13 vss {vdd * (code >= 13)}
rd13 code13 d13 500
vcode14 code14 vss {vdd * (code >= 14)}
rd14 code14 d14 500
vcode15 code15 vss {vdd * (code >= 15)}
rd15 code15 d15 500

* With the clock stopped the slave of each kit flip-flop is bistable, and an operating point left to itself
* lands in a state that has nothing to do with d (a nodeset does not survive the gmin stepping that this
* circuit needs). A bench source through 1 kohm therefore holds each slave's loop node at the code's level.
* In that state the cell drives the node to the same rail, so the source carries no current, which the
* deck prints, and the steering gates are checked as well.
vslave1 slave1 vss {vdd * (code >= 1)}
rslave1 slave1 xdut.xlatch1.xff.a_891_413# 1k
vslave2 slave2 vss {vdd * (code >= 2)}
rslave2 slave2 xdut.xlatch2.xff.a_891_413# 1k
vslave3 slave3 vss {vdd * (code >= 3)}
rslave3 slave3 xdut.xlatch3.xff.a_891_413# 1k
vslave4 slave4 vss {vdd * (code >= 4)}
rslave4 slave4 xdut.xlatch4.xff.a_891_413# 1k
vslave5 slave5 vss {vdd * (code >= 5)}
rslave5 slave5 xdut.xlatch5.xff.a_891_413# 1k
vslave6 slave6 vss {vdd * (code >= 6)}
rslave6 slave6 xdut.xlatch6.xff.a_891_413# 1k
vslave7 slave7 vss {vdd * (code >= 7)}
rslave7 slave7 xdut.xlatch7.xff.a_891_413# 1k
vslave8 slave8 vss {vdd * (code >= 8)}
rslave8 slave8 xdut.xlatch8.xff.a_891_413# 1k
vslave9 slave9 vss {vdd * (code >= 9)}
rslave9 slave9 xdut.xlatch9.xff.a_891_413# 1k
vslave10 slave10 vss {vdd * (code >= 10)}
rslave10 slave10 xdut.xlatch10.xff.a_891_413# 1k
vslave11 slave11 vss {vdd * (code >= 11)}
rslave11 slave11 xdut.xlatch11.xff.a_891_413# 1k
vslave12 slave12 vss {vdd * (code >= 12)}
rslave12 slave12 xdut.xlatch12.xff.a_891_413# 1k
vslave13 slave13 vss {vdd * (code >= 13)}
rslave13 slave13 xdut.xlatch13.xff.a_891_413# 1k
vslave14 slave14 vss {vdd * (code >= 14)}
rslave14 slave14 xdut.xlatch14.xff.a_891_413# 1k
vslave15 slave15 vss {vdd * (code >= 15)}
rslave15 slave15 xdut.xlatch15.xff.a_891_413# 1k

* Bench sources hold the cell nodes and both outputs at one level while the model's inputs are taken, as
* the array testbench holds them, and are let go through 1 Tohm for the sweep. With a cell node and both
* outputs at one level neither steering switch carries current, so each cell node's source carries its
* cell's current alone. The outputs are held through 1 uohm, because the load's current through a larger
* hold would leave a few microvolts across every switch, or a few nanoamps.
.param cell_hold=1m
.param output_hold=1u
.param at_lowest=0
.param level={vcm - cell_drop}
.param output={vcm - at_lowest * lowest_output_drop - (1 - at_lowest) * cell_drop}
vforce1 force1 vss {level}
rforce1 force1 xdut.c1 {cell_hold}
vforce2 force2 vss {level}
rforce2 force2 xdut.c2 {cell_hold}
vforce3 force3 vss {level}
rforce3 force3 xdut.c3 {cell_hold}
vforce4 force4 vss {level}
rforce4 force4 xdut.c4 {cell_hold}
vforce5 force5 vss {level}
rforce5 force5 xdut.c5 {cell_hold}
vforce6 force6 vss {level}
rforce6 force6 xdut.c6 {cell_hold}
vforce7 force7 vss {level}
rforce7 force7 xdut.c7 {cell_hold}
vforce8 force8 vss {level}
rforce8 force8 xdut.c8 {cell_hold}
vforce9 force9 vss {level}
rforce9 force9 xdut.c9 {cell_hold}
vforce10 force10 vss {level}
rforce10 force10 xdut.c10 {cell_hold}
vforce11 force11 vss {level}
rforce11 force11 xdut.c11 {cell_hold}
vforce12 force12 vss {level}
rforce12 force12 xdut.c12 {cell_hold}
vforce13 force13 vss {level}
rforce13 force13 xdut.c13 {cell_hold}
vforce14 force14 vss {level}
rforce14 force14 xdut.c14 {cell_hold}
vforce15 force15 vss {level}
rforce15 force15 xdut.c15 {cell_hold}
vforcep forcep vss dc {output} ac 1
rforcep forcep outp {output_hold}
vforcen forcen vss dc {output}
rforcen forcen outn {output_hold}

.control
set num_threads=1

* cell currents with the cell nodes at vcm less the switch's drop, in uA
op
let cell_sum = 0
foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let current = -1e6 * i(vforce{$cell})
  let cell_sum = cell_sum + current
  echo "cell{$cell}_ua = $&current"
end
echo "cell_sum_ua = $&cell_sum"

* Small-signal output resistance of the 15 cells at the lowest output, all steered to outp, with the cell
* nodes let go so that each sits below outp by its own switch's drop. The signal current into outp less
* that of its load is the cells' conductance.
alterparam code = 15
alterparam cell_hold = 1T
alterparam at_lowest = 1
reset
ac lin 1 1 1
let conductance = -real(i(vforcep) + i(vcmp))
let rout_meg = 15 / conductance / 1e6
echo "rout_meg = $&rout_meg"
destroy all

* loaded sweep, outputs free; each code's steering gates must sit at their rails
alterparam output_hold = 1T
alterparam at_lowest = 0
set wrong_gates = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset
  op
  let ipos = -1e6 * i(vcmp)
  let ineg = -1e6 * i(vcmn)
  let drop_p = v(hp) - v(outp)
  let drop_n = v(hn) - v(outn)
  echo "code{$code}_outp_ua = $&ipos"
  echo "code{$code}_outn_ua = $&ineg"
  echo "code{$code}_drop_p_v = $&drop_p"
  echo "code{$code}_drop_n_v = $&drop_n"
  let high = v(vdd) / 2
  let slave_current = 0
  let wrong = 0
  foreach cell 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let on = $cell le $code
    let wrong = wrong + ((v(xdut.dp{$cell}) gt high) ne on) + ((v(xdut.dn{$cell}) gt high) eq on)
    let slave_current = slave_current + abs(i(vslave{$cell}))
  end
  let slave_na = slave_current * 1e9
  echo "code{$code}_slave_na = $&slave_na"
  let wrong_gates = $wrong_gates + wrong
  set wrong_gates = "$&wrong_gates"
  destroy all
end
echo "wrong_gates = $wrong_gates"
.endc
