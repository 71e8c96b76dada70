WOOSA unit currents of the whole array, one draw

.include array_groups.inc
.include ../cells/woosa_candidate.spice
.include ../cells/woosa_steer.spice

vsup vdd 0 {vdd}
vgnd vss 0 0
iref vss iref 20u
cpin iref vss 2p
xbias vdd vss iref vb vc woosa_bias

* Cell nodes and the reference's line are held where conversion holds a cell at vcm, through a bench
* resistor that the output resistance run opens. Every cell also has its steering pair on to a common
* output, held at the same level then, so that neither switch carries current.
.include array_conditions.inc
.param pick=0
.param hold=1m
.param at_lowest=0
.param held={vcm - cell_drop}
.param output={vcm - at_lowest * lowest_output_drop - (1 - at_lowest) * cell_drop}
vcell1 cell1 vss {held}
rcell1 cell1 c1 {hold}
xsteer1 c1 vdd vss out out vss woosa_steer
vcell2 cell2 vss {held}
rcell2 cell2 c2 {hold}
xsteer2 c2 vdd vss out out vss woosa_steer
vcell3 cell3 vss {held}
rcell3 cell3 c3 {hold}
xsteer3 c3 vdd vss out out vss woosa_steer
vcell4 cell4 vss {held}
rcell4 cell4 c4 {hold}
xsteer4 c4 vdd vss out out vss woosa_steer
vcell5 cell5 vss {held}
rcell5 cell5 c5 {hold}
xsteer5 c5 vdd vss out out vss woosa_steer
vcell6 cell6 vss {held}
rcell6 cell6 c6 {hold}
xsteer6 c6 vdd vss out out vss woosa_steer
vcell7 cell7 vss {held}
rcell7 cell7 c7 {hold}
xsteer7 c7 vdd vss out out vss woosa_steer
vcell8 cell8 vss {held}
rcell8 cell8 c8 {hold}
xsteer8 c8 vdd vss out out vss woosa_steer
vcell9 cell9 vss {held}
rcell9 cell9 c9 {hold}
xsteer9 c9 vdd vss out out vss woosa_steer
vcell10 cell10 vss {held}
rcell10 cell10 c10 {hold}
xsteer10 c10 vdd vss out out vss woosa_steer
vcell11 cell11 vss {held}
rcell11 cell11 c11 {hold}
xsteer11 c11 vdd vss out out vss woosa_steer
vcell12 cell12 vss {held}
rcell12 cell12 c12 {hold}
xsteer12 c12 vdd vss out out vss woosa_steer
vcell13 cell13 vss {held}
rcell13 cell13 c13 {hold}
xsteer13 c13 vdd vss out out vss woosa_steer
vcell14 cell14 vss {held}
rcell14 cell14 c14 {hold}
xsteer14 c14 vdd vss out out vss woosa_steer
vcell15 cell15 vss {held}
rcell15 cell15 c15 {hold}
xsteer15 c15 vdd vss out out vss woosa_steer
vout out vss dc {output} ac 1
vline_a line_a vss {held}
vline_b line_b vss 0
vreference reference_a vss {vdd}

* one candidate of every position at a time
vgroup0 group_0 vss {vdd * (pick == 0)}
vgroup1 group_1 vss {vdd * (pick == 1)}
vgroup2 group_2 vss {vdd * (pick == 2)}
vgroup3 group_3 vss {vdd * (pick == 3)}
vgroup4 group_4 vss {vdd * (pick == 4)}
vgroup5 group_5 vss {vdd * (pick == 5)}

* A schematic copy of a candidate outside the array shows the unit's margins, because the array's own
* devices are not kept by its extraction. Its cell node sits at the lowest output: vcm 100 mV low, full
* scale in 122 ohm and the steering switch's drop.
.param lowest={vcm - lowest_drop}
xprobe probe_cell vss vss vdd vss vss vb vc vss woosa_candidate
vprobe probe_cell vss {lowest}

.control
set num_threads=1

* candidates, the reference and the outer cells, in uA
foreach k 0 1 2 3 4 5
  alterparam pick = $k
  reset
  op
  foreach cell 4 5 6 7 8 9 10 11 12
    let current = -1e6 * i(vcell{$cell})
    echo "unit_c{$cell}_{$k}_ua = $&current"
  end
  let current = -1e6 * i(vline_a)
  echo "unit_reference_{$k}_ua = $&current"
  foreach cell 1 2 3 13 14 15
    let current = -1e6 * i(vcell{$cell})
    echo "unit_c{$cell}_{$k}_ua = $&current"
  end
end

* margins of the copy at the lowest output
let source_margin = @m.xprobe.xu.xm2.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe.xu.xm2.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_margin = @m.xprobe.xu.xm3.msky130_fd_pr__nfet_01v8[vds] - @m.xprobe.xu.xm3.msky130_fd_pr__nfet_01v8[vdsat]
echo "source_margin_v = $&source_margin"
echo "cascode_margin_v = $&cascode_margin"
let cascode_gate = v(vc)
echo "cascode_gate_v = $&cascode_gate"

* Small-signal output resistance of the 15 cells at the lowest output, with the cell nodes let go so that
* each cell sits below the output by its own switch's drop. The common output's signal current is then
* the cells' conductance alone.
alterparam pick = 0
alterparam hold = 1T
alterparam at_lowest = 1
reset
op
let lowest_cell_v = v(c8)
echo "lowest_cell_v = $&lowest_cell_v"
ac lin 1 1 1
let conductance = -real(i(vout))
let rout_meg = 15 / conductance / 1e6
echo "rout_meg = $&rout_meg"
.endc
