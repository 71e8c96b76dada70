# Unit-source array layout

The unit-source array (woosa_array) is drawn by layout/woosa_array.tcl from Magic's sky130A device generators. Its 63 slots form a grid of 7 columns by 9 rows at a pitch of 47.0 um by 52.6 um, inside a ring of guard devices. The layout follows the schematic's hierarchy: woosa_candidate (a woosa_unit and three switches) is placed 54 times, woosa_reference once, and woosa_unit six times for the outer cells. Two woosa_dummy slots fill the grid. The bounding box is 386.0 um by 541.2 um, or 0.209 mm2 (208,919 um2).

![woosa_array](woosa_array.png)

## Slot

| Device | Size (W/L, um) | Place in the slot |
|---|---|---|
| xm1, lower source half | 40/20 | left, centre (11.0, 21.0) |
| xm2, upper source half | 40/20 | right of xm1, centre (33.0, 21.0) |
| xm3, cascode | 16/0.5 | right column, centre (45.3, 33.0) |
| xs, xa, xb, switches | 2/0.15 | a row above the sources, centres x = 40.5, 42.9 and 45.3 at y = 44.0 |

Every device has its own substrate guard ring, which the source strip of xm1 ties to vss. The three switch drains share a metal1 line that the cascode drain joins from below. Each switch output is stacked up to a metal3 pin (cell, line_a and line_b at y = 42.3, 43.4 and 44.5 um). An outer unit's drain pin sits at (45.7, 42.3). The reference slot leaves the select switch out, and a dummy slot ties every gate and the cascode drain to vss.

## Placement

The reference sits in the centre slot (row 4, column 3), which is the centroid of the array. Every other slot has a point-symmetric partner about it that carries the same cell node, or is the other dummy. The six candidates of each position form three such pairs, and the outer units form the pairs c1 with c15, c2 with c14 and c3 with c13, so a linear gradient cancels within every position and every outer pair. The two dummies flank the reference in row 4. The pairs were chosen to make each position's sums of squared distance from the centre, in x and in y, as nearly equal as the grid allows (48,600 to 57,400 um2 in x and 94,100 to 110,700 um2 in y over the six candidates).

Each entry names the schematic instance and, in parentheses, its cell node. Row 0 is at the bottom and column 0 at the left.

| Row | Column 0 | Column 1 | Column 2 | Column 3 | Column 4 | Column 5 | Column 6 |
|---|---|---|---|---|---|---|---|
| 8 | xo14 (c14) | xc36 (c10) | xc42 (c11) | xo13 (c13) | xc15 (c6) | xc11 (c5) | xo15 (c15) |
| 7 | xc4 (c4) | xc30 (c9) | xc22 (c7) | xc49 (c12) | xc21 (c7) | xc25 (c8) | xc27 (c8) |
| 6 | xc50 (c12) | xc8 (c5) | xc2 (c4) | xc33 (c9) | xc1 (c4) | xc53 (c12) | xc35 (c9) |
| 5 | xc46 (c11) | xc38 (c10) | xc16 (c6) | xc29 (c8) | xc45 (c11) | xc41 (c10) | xc19 (c7) |
| 4 | xc12 (c6) | xc6 (c5) | xdummy0 | xref | xdummy1 | xc7 (c5) | xc13 (c6) |
| 3 | xc18 (c7) | xc40 (c10) | xc44 (c11) | xc28 (c8) | xc17 (c6) | xc39 (c10) | xc47 (c11) |
| 2 | xc34 (c9) | xc52 (c12) | xc0 (c4) | xc32 (c9) | xc3 (c4) | xc9 (c5) | xc51 (c12) |
| 1 | xc26 (c8) | xc24 (c8) | xc20 (c7) | xc48 (c12) | xc23 (c7) | xc31 (c9) | xc5 (c4) |
| 0 | xo1 (c1) | xc10 (c5) | xc14 (c6) | xo3 (c3) | xc43 (c11) | xc37 (c10) | xo2 (c2) |

The guard ring holds a 40/20 device beside every row on both sides and a 10/20 device above and below every source half. All their terminals are on vss, so LVS drops them as shorted dummies and the schematic needs no entry for them.

## Wiring

| Nets | Route |
|---|---|
| vss, vc, vb | metal2 straps across every row (at 0.9 to 1.9, 24.4 to 25.3 and 40.7 to 41.5 um in the slot), joined by metal3 straps at the left edge |
| sel0 to sel53, cala0 to cala54, calb0 to calb54 | a metal1 stub from the switch gate to a metal2 track in the channel above its row, then out to the left edge (columns 0 to 3) or the right edge (columns 4 to 6) |
| c1 to c15, line_a, line_b | a metal4 bus in each column where a slot needs it, from the lowest tap up to a metal3 join above the top guard row, with a metal3 jog and a via from each slot's pin |

A channel holds 12 tracks of 0.2 um at a 0.5 um pitch, three for each slot between the slot and its edge, so the middle column's lines go to the left edge with those of columns 0 to 2. The cell-node buses sit at x = 6 to 34 um in the column at a 2 um pitch. line_a and line_b sit at x = 38 and 46 um, next to their pins and apart from each other, to keep the coupling between the two lines low.

## Ports

Every port is labelled in the top cell.

| Ports | Layer | Place |
|---|---|---|
| vss, vb, vc | metal3 | vertical straps at the left edge (x = -25.5, -28.5 and -30.5 um) |
| c1 to c15, line_a, line_b | metal3 | left end (x = 4.1 um) of the joins at y = 486.6 to 518.6 um |
| sel, cala, calb of columns 0 to 3 | metal2 | left ends of the channel tracks, x = -33 um |
| sel, cala, calb of columns 4 to 6 | metal2 | right ends of the channel tracks, x = 353 um |

## Extraction

`signoff extract signoff/woosa_array.toml woosa_array` writes build/extracted/woosa_array.spice, one flat subcircuit with the schematic's port order. Inner nets carry the schematic's hierarchical names joined by underscores (xc24_d, xc24_xu_x, xo15_x1). Devices are numbered X0, X1 and so on in no fixed order, so a testbench must measure the array at its ports.

Wiring capacitance in that netlist (capacitance only):

| Net | Capacitance |
|---|---|
| c4 to c12 | 128 to 194 fF |
| c1 to c3, c13 to c15 | 44 to 89 fF |
| line_a, line_b | 384 fF, 349 fF, of which 50 fF between the two |
| vb, vc | 2.93 pF, 0.57 pF |
| sel | 4.3 to 37.4 fF |
| cala, calb | 5.2 to 39.8 fF |
| whole array (woosa_array.wiring_fF) | 7.76 pF |

## Leakage

benches/array_leak.sp drives the array alone from woosa_bias, with position 4's candidate 24 selected, candidate 0 of every other position selected, the cell nodes held at 0.85 V and both lines at 0 V. A second operating point deselects position 4, so the c8 current is the leakage of its six off select switches, and the change in the line current is the leakage of candidate 24's two calibration switches. The sum counts one select switch more than conversion has off.

`signoff sim signoff/woosa_array.toml array_leak --corner fast_hot` printed off_na = 0.332 nA (select_na = 0.254, cal_na = 0.079), against a limit of 4 nA.

## Linear gradient

The search selects every cell against the reference, so a linear process gradient moves the selected cells by the reference's offset from the mean of the other sources. The table gives the shift of the mean of each position's six candidates, and of the outer units, against the reference for a gradient of 0.5 %/mm along x or along y. It was computed from the slot origins of the placement (column times 47.0 um, row times 52.6 um) as the gradient times the distance from the reference to the group's mean position. Every slot holds the same devices at the same place, so the offset within the slot cancels. The earlier placement, an 8 x 8 grid with the reference at row 4, column 3 (half a pitch from the centre in x and in y), is given beside it.

| Group | 8 x 8, along x | 8 x 8, along y | 7 x 9, along x | 7 x 9, along y |
|---|---|---|---|---|
| mean of each position's six candidates | +0.0118 % | -0.0131 % | 0 | 0 |
| mean of each outer pair (c1 and c15, c2 and c14, c3 and c13) | +0.0118 % | -0.0132 % | 0 | 0 |
| single outer unit | -0.071 to +0.094 % | -0.105 to +0.079 % | -0.071 to +0.071 % | -0.105 to +0.105 % |

In the 8 x 8 placement every selected cell therefore stood 0.0176 % from the outer cells under a 0.5 %/mm gradient along the line from the reference to the centre, about the unit current sigma after selection. In the 7 x 9 placement the reference, every position's candidates and every outer pair share one centroid, so a linear gradient moves them all alike and the selected cells keep their place against the outer pairs. The single outer units still move with the gradient, as before, because each is one source.


## Building

`make layout` (rules in layout/layout.mk) runs the script in Magic and writes build/gds/woosa_array.gds. `$PYTHON_EXE layout/plot.py` redraws doc/woosa_array.png from it. `signoff run signoff/woosa_array.toml` checks DRC (the kit's KLayout deck and Magic's full rules), LVS, extraction and the leakage row, and plants the layout fault in tests/faults/layout_swapped_select.patch.

`signoff run signoff/woosa_array.toml` of the 7 x 9 placement ended SIGNOFF PASS, with LVS matching 353 devices and 184 ports and the planted fault caught by LVS.
