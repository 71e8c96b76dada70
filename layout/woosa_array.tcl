# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/woosa_array.tcl

drc off
snap internal
set output build/gds/woosa_array.gds

# geometry in um, on the 5 nm grid
proc n {value} {
    return [expr {int(round($value * 200.0))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [n $x1] [n $y1] [n $x2] [n $y2]
    paint $layer
}

proc mcon {x y} {
    rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    rect metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect metal2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect metal4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc place {def name x y} {
    box values [n $x] [n $y] [n $x] [n $y]
    getcell $def child 0 0 parent [n $x] [n $y]
    identify $name
}

proc pin_label {name layer x y} {
    box values [n $x] [n $y] [n $x] [n $y]
    label $name c $layer
}

# device generators
# Each device is drawn once and placed by its centre. Gate contacts sit on one end only, so the
# diffusion strips can be extended past the other end.
load woosa_scratch
proc nfet {w l nf args} {
    set p [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set p w $w
    dict set p l $l
    dict set p nf $nf
    foreach {key value} $args {
        dict set p $key $value
    }
    box 0 0 0 0
    set instance proto[llength [instance list children]]
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $instance {*}$p
    return [instance list celldef $instance]
}
set source_fet [nfet 40 20 1 botc 0]
set cascode_fet [nfet 16 0.5 1 topc 0]
set switch_fet [nfet 2 0.15 1 botc 0]
set short_fet [nfet 10 20 1 botc 0]

# slot geometry
set slot_width 47.0
set slot_height 52.6
set switch_x {sel 40.5 cala 42.9 calb 45.3}
set pin_y {sel 42.3 cala 43.4 calb 44.5 d 42.3}
set pin_via {sel 43.3 cala 44.0 calb 43.3}
set vss_strap {0.9 1.9}
set vc_strap {24.4 25.3}
set vb_strap {40.7 41.5}

proc straps {} {
    global slot_width vss_strap vc_strap vb_strap
    foreach strap [list $vss_strap $vc_strap $vb_strap] {
        rect metal2 0 [lindex $strap 0] $slot_width [lindex $strap 1]
    }
}

# the 40/20 halves side by side, the 16/0.5 cascode in the right column
proc unit_devices {} {
    global source_fet cascode_fet
    place $source_fet xm1 11.0 21.0
    place $source_fet xm2 33.0 21.0
    place $cascode_fet xm3 45.3 33.0

    # source strip of xm1 to vss, and its guard ring to the strip
    rect metal1 0.74 0.225 0.97 0.845
    mcon 0.855 0.37
    via1 0.855 1.4

    # x1 between the stacked halves
    foreach y {10.0 20.75 31.5} {
        rect metal1 21.03 $y 22.97 [expr {$y + 0.5}]
    }

    # x from the upper half to the cascode source
    foreach y {28.0 33.0 38.0} {
        rect metal1 43.03 $y 45.02 [expr {$y + 0.5}]
    }
}

load woosa_unit
unit_devices
straps

# gates to the vb and vc straps
foreach x {6.0 16.0 28.0 38.0} {
    via1 $x 41.12
}
rect metal1 45.07 24.705 45.53 24.995
rect via1 45.17 24.735 45.43 24.995
rect metal2 45.14 24.705 45.46 25.025

# drain, with a landing for an outer unit's bus
rect metal1 45.58 41.155 45.81 42.46
via1 45.695 42.3

# a dummy slot is a unit with every terminal on vss
load woosa_dummy
unit_devices
straps

# source gates to the source strip of xm1
rect metal1 20.98 41.005 23.02 41.235
rect metal1 0.74 40.8 1.1 41.235

# cascode gate and drain down to the vss strap
rect metal1 45.2 1.24 45.4 24.995
via1 45.3 1.4
rect metal1 45.58 41.155 45.81 41.8
rect metal1 45.58 41.5 46.6 41.8
rect metal1 46.4 1.24 46.6 41.8
via1 46.5 1.4

# switches on a drain line above the unit, outputs stacked up to metal3 pins
proc switches {names} {
    global switch_fet switch_x pin_y pin_via
    set left 45.58
    foreach name $names {
        set x [dict get $switch_x $name]
        place $switch_fet x$name $x 44.0
        rect metal1 [expr {$x - 0.335}] 41.5 [expr {$x - 0.105}] 42.845
        set left [expr {min($left, $x - 0.335)}]
        set out [expr {$x + 0.22}]
        set low [expr {min([dict get $pin_via $name], [dict get $pin_y $name])}]
        set high [expr {max([dict get $pin_via $name], [dict get $pin_y $name])}]
        via1 $out [dict get $pin_via $name]
        rect metal2 [expr {$out - 0.16}] [expr {$low - 0.13}] [expr {$out + 0.16}] [expr {$high + 0.13}]
        via2 $out [dict get $pin_y $name]
    }
    rect metal1 $left 41.5 45.81 41.8
}

load woosa_candidate
place woosa_unit xu 0 0
switches {sel cala calb}

load woosa_reference
place woosa_unit xu 0 0
switches {cala calb}

# guard devices of the outer ring, every terminal on vss
load woosa_guard
place $source_fet xm 0 0
rect metal1 -10.26 -20.775 -10.03 -20.155
mcon -10.145 -20.63
via1 -10.145 -19.6
via1 10.145 -19.6
rect metal1 -10.26 19.8 -9.9 20.235
rect metal1 9.9 19.8 10.26 20.235

load woosa_guard_short
place $short_fet xm 0 0
rect metal1 -10.26 -5.775 -10.03 -5.155
mcon -10.145 -5.63
via1 -10.145 -4.6
via1 10.145 -4.6
rect metal1 -10.26 4.8 -9.9 5.235
rect metal1 9.9 4.8 10.26 5.235
rect metal2 -11.0 -5.1 11.0 -4.1

# placement by schematic instance, top row first; candidate xc(i) is on cell node c(4 + i div 6)
# The reference is the centre slot, and every other slot has its point-symmetric partner on the same
# cell node (or a dummy), so a linear gradient cancels within every position and every outer pair.
set columns 7
set rows 9
set map {
    xo14   xc36   xc42   xo13   xc15   xc11   xo15
    xc4    xc30   xc22   xc49   xc21   xc25   xc27
    xc50   xc8    xc2    xc33   xc1    xc53   xc35
    xc46   xc38   xc16   xc29   xc45   xc41   xc19
    xc12   xc6    dummy  xref   dummy  xc7    xc13
    xc18   xc40   xc44   xc28   xc17   xc39   xc47
    xc34   xc52   xc0    xc32   xc3    xc9    xc51
    xc26   xc24   xc20   xc48   xc23   xc31   xc5
    xo1    xc10   xc14   xo3    xc43   xc37   xo2
}
set width [expr {$columns * $slot_width}]
set top [expr {$rows * $slot_height}]

# bus offsets in the column; the lines sit apart from each other, next to their pins
set buses {}
set bus_x {}
for {set cell 1} {$cell <= 15} {incr cell} {
    lappend buses c$cell
    dict set bus_x c$cell [expr {4.0 + 2.0 * $cell}]
}
lappend buses line_a line_b
dict set bus_x line_a 38.0
dict set bus_x line_b 46.0
set join_pitch 2.0
set track_y0 46.6
set track_pitch 0.5
set left_end -33.0
set right_end [expr {$width + 24.0}]
set join_y0 [expr {$top + 13.2}]

load woosa_array
set taps {}
set lines {}
set dummies 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set entry [lindex $map [expr {($rows - 1 - $row) * $columns + $column}]]
        set x [expr {$column * $slot_width}]
        set y [expr {$row * $slot_height}]
        if {$column < ($columns + 1) / 2} {
            set track [expr {3 * $column}]
        } else {
            set track [expr {3 * ($columns - 1 - $column)}]
        }
        switch -glob $entry {
            xc* {
                set index [string range $entry 2 end]
                place woosa_candidate xc$index $x $y
                set cell c[expr {4 + $index / 6}]
                lappend taps [list $column $cell [expr {$x + [dict get $switch_x sel] + 0.22}] [expr {$y + [dict get $pin_y sel]}]]
                lappend lines [list sel$index $column $row $track sel]
                lappend lines [list cala$index $column $row [expr {$track + 1}] cala]
                lappend lines [list calb$index $column $row [expr {$track + 2}] calb]
            }
            xref {
                place woosa_reference xref $x $y
                lappend lines [list cala54 $column $row [expr {$track + 1}] cala]
                lappend lines [list calb54 $column $row [expr {$track + 2}] calb]
            }
            xo* {
                set number [string range $entry 2 end]
                place woosa_unit xo$number $x $y
                via2 [expr {$x + 45.695}] [expr {$y + [dict get $pin_y d]}]
                lappend taps [list $column c$number [expr {$x + 45.695}] [expr {$y + [dict get $pin_y d]}]]
            }
            dummy {
                place woosa_dummy xdummy$dummies $x $y
                incr dummies
            }
        }
        if {[string match xc* $entry] || $entry eq "xref"} {
            lappend taps [list $column line_a [expr {$x + [dict get $switch_x cala] + 0.22}] [expr {$y + [dict get $pin_y cala]}]]
            lappend taps [list $column line_b [expr {$x + [dict get $switch_x calb] + 0.22}] [expr {$y + [dict get $pin_y calb]}]]
        }
    }
}

# guard ring
set guard_x {-11.4}
for {set column 0} {$column < $columns} {incr column} {
    lappend guard_x [expr {$column * $slot_width + 11.0}] [expr {$column * $slot_width + 33.0}]
}
lappend guard_x [expr {$width + 11.4}]
set count 0
foreach x $guard_x {
    place woosa_guard_short guard_bottom$count $x -16.6
    place woosa_guard_short guard_top$count $x [expr {$top + 6.0}]
    incr count
}
for {set row 0} {$row < $rows} {incr row} {
    place woosa_guard guard_left$row -11.4 [expr {$row * $slot_height + 21.0}]
    place woosa_guard guard_right$row [expr {$width + 11.4}] [expr {$row * $slot_height + 21.0}]
}

# vb, vc and vss straps: rows on metal2, joined on metal3 at the left edge
rect metal3 -27.0 -21.9 -24.0 [expr {$top + 2.1}]
rect metal3 -29.0 0 -28.0 $top
rect metal3 -31.0 0 -30.0 $top
foreach y [list -16.6 [expr {$top + 6.0}]] {
    rect metal2 -27.0 [expr {$y - 5.1}] [expr {$width + 22.6}] [expr {$y - 4.1}]
    via2 -26.0 [expr {$y - 4.6}]
    via2 -25.0 [expr {$y - 4.6}]
}
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $slot_height}]
    rect metal2 -27.0 [expr {$y + 0.9}] [expr {$width + 22.6}] [expr {$y + 1.9}]
    via2 -26.0 [expr {$y + 1.4}]
    via2 -25.0 [expr {$y + 1.4}]
    rect metal2 -31.0 [expr {$y + 24.4}] $width [expr {$y + 25.3}]
    via2 -30.5 [expr {$y + 24.85}]
    rect metal2 -29.0 [expr {$y + 40.7}] $width [expr {$y + 41.5}]
    via2 -28.5 [expr {$y + 41.1}]
}
pin_label vss metal3 -25.5 [expr {$top / 2.0}]
pin_label vb metal3 -28.5 [expr {$top / 2.0}]
pin_label vc metal3 -30.5 [expr {$top / 2.0}]

# gate lines: a stub from each switch gate up into the channel above its row, then out to
# the nearer edge on its own track
foreach line $lines {
    lassign $line name column row track kind
    set x [expr {$column * $slot_width + [dict get $switch_x $kind]}]
    set y [expr {$row * $slot_height + $track_y0 + $track * $track_pitch}]
    rect metal1 [expr {$x - 0.1}] [expr {$row * $slot_height + 45.1}] [expr {$x + 0.1}] [expr {$y + 0.16}]
    via1 $x $y
    if {$column < 4} {
        rect metal2 $left_end [expr {$y - 0.1}] [expr {$x + 0.16}] [expr {$y + 0.1}]
        pin_label $name metal2 [expr {$left_end + 0.1}] $y
    } else {
        rect metal2 [expr {$x - 0.16}] [expr {$y - 0.1}] $right_end [expr {$y + 0.1}]
        pin_label $name metal2 [expr {$right_end - 0.1}] $y
    }
}

# cell nodes and calibration lines: a metal4 bus in each column that needs one, a metal3
# jog from each pin, and metal3 joins above the top guard row
for {set column 0} {$column < $columns} {incr column} {
    foreach bus $buses {
        set index [lsearch $buses $bus]
        set x [expr {$column * $slot_width + [dict get $bus_x $bus]}]
        set join [expr {$join_y0 + $index * $join_pitch}]
        set lowest {}
        foreach tap $taps {
            lassign $tap tap_column tap_bus pin_x pin_y
            if {$tap_column != $column || $tap_bus ne $bus} continue
            rect metal3 [expr {min($x - 0.2, $pin_x)}] [expr {$pin_y - 0.2}] [expr {max($x + 0.2, $pin_x)}] [expr {$pin_y + 0.2}]
            via3 $x $pin_y
            if {$lowest eq "" || $pin_y < $lowest} {
                set lowest $pin_y
            }
        }
        if {$lowest eq ""} continue
        rect metal4 [expr {$x - 0.2}] [expr {$lowest - 0.2}] [expr {$x + 0.2}] [expr {$join + 0.2}]
        via3 $x $join
    }
}
foreach bus $buses {
    set join [expr {$join_y0 + [lsearch $buses $bus] * $join_pitch}]
    rect metal3 4.0 [expr {$join - 0.2}] [expr {($columns - 1) * $slot_width + 46.5}] [expr {$join + 0.2}]
    pin_label $bus metal3 4.1 $join
}

file mkdir [file dirname $output]
gds write $output
quit -noprompt
