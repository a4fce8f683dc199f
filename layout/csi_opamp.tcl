# pin centres and cell size in the cell's own um, origin at the lower-left corner
set csi_opamp_size {107.5 59.5}
set csi_opamp_pins {
    inp {0.25 30.0 metal2}
    inm {0.25 12.0 metal2}
    ibias {0.25 40.0 metal2}
    out {45.8 59.25 metal2}
    vdd {53.75 58.9 metal1}
    vss {53.75 0.6 metal1}
}

namespace eval csi_opamp {}

proc csi_opamp::rect {layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    paint $layer
}

# generated instance centred on x y
proc csi_opamp::place {name x y} {
    select cell $name
    set bounds [box values]
    set left [expr {$x - ([lindex $bounds 2] - [lindex $bounds 0]) / 2.0}]
    set bottom [expr {$y - ([lindex $bounds 3] - [lindex $bounds 1]) / 2.0}]
    move to [format %.3f $left] [format %.3f $bottom]
    select clear
}

proc csi_opamp::device {name type w l nf x y} {
    box 0 0 0 0
    magic::gencell sky130::$type $name w $w l $l nf $nf guard 0 topc 1 botc 1
    place $name $x $y
}

# source or drain strip k and gate k of a device drawn by device
proc csi_opamp::strip {x l nf k} {
    return [expr {$x + ($k - $nf / 2.0) * ($l + 0.29)}]
}

proc csi_opamp::gate {x l nf k} {
    return [expr {$x + ($k + 0.5 - $nf / 2.0) * ($l + 0.29)}]
}

proc csi_opamp::via1 {x y} {
    rect m1 [expr {$x - 0.16}] [expr {$y - 0.2}] [expr {$x + 0.16}] [expr {$y + 0.2}]
    rect m2 [expr {$x - 0.2}] [expr {$y - 0.16}] [expr {$x + 0.2}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc csi_opamp::via2 {x y} {
    rect m2 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect m3 [expr {$x - 0.22}] [expr {$y - 0.22}] [expr {$x + 0.22}] [expr {$y + 0.22}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc csi_opamp::via3 {x y} {
    rect m3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect m4 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# horizontal and vertical wires 0.4 wide, by centre line
proc csi_opamp::wire {layer x0 y0 x1 y1} {
    if {$x0 > $x1} {lassign [list $x1 $x0] x0 x1}
    if {$y0 > $y1} {lassign [list $y1 $y0] y0 y1}
    rect $layer [expr {$x0 - 0.2}] [expr {$y0 - 0.2}] [expr {$x1 + 0.2}] [expr {$y1 + 0.2}]
}

# via1 on the strips listed, joined by a metal2 bus at y
proc csi_opamp::strip_bus {x l nf strips y} {
    foreach k $strips {
        via1 [strip $x $l $nf $k] $y
    }
    wire m2 [strip $x $l $nf [lindex $strips 0]] $y [strip $x $l $nf [lindex $strips end]] $y
}

# metal1 bar over the gate contacts of fingers first to last, side 1 on top, -1 below;
# the generator puts these contacts 0.205 um past a pfet's diffusion and 0.16 um past an nfet's
proc csi_opamp::gate_bar {x y w l nf first last side inset} {
    set inner [expr {$y + $side * ($w / 2.0 + $inset)}]
    set outer [expr {$y + $side * ($w / 2.0 + $inset + 0.23)}]
    set half [expr {$l / 2.0 - 0.02}]
    rect m1 [expr {[gate $x $l $nf $first] - $half}] [expr {min($inner, $outer)}] \
        [expr {[gate $x $l $nf $last] + $half}] [expr {max($inner, $outer)}]
}

# via1 at height via_y joined to the gate bar of finger k
proc csi_opamp::gate_via {x y w l nf k side inset via_y} {
    set gx [gate $x $l $nf $k]
    set inner [expr {$y + $side * ($w / 2.0 + $inset)}]
    rect m1 [expr {$gx - 0.16}] [expr {min($inner, $via_y - 0.2)}] \
        [expr {$gx + 0.16}] [expr {max($inner, $via_y + 0.2)}]
    via1 $gx $via_y
}

# two-finger dummy with every terminal joined on metal1
proc csi_opamp::dummy {name type w l x y} {
    device $name $type $w $l 2 $x $y
    rect m1 [expr {[strip $x $l 2 0] - 0.115}] [expr {$y - $w / 2.0 - 0.435}] \
        [expr {[strip $x $l 2 2] + 0.115}] [expr {$y + $w / 2.0 + 0.435}]
}

proc csi_opamp::tap {diffusion contact x0 x1 y {metal 1}} {
    rect $diffusion $x0 [expr {$y - 0.25}] $x1 [expr {$y + 0.25}]
    rect li [expr {$x0 + 0.02}] [expr {$y - 0.15}] [expr {$x1 - 0.02}] [expr {$y + 0.15}]
    rect $contact [expr {$x0 + 0.12}] [expr {$y - 0.085}] [expr {$x1 - 0.12}] [expr {$y + 0.085}]
    if {$metal} {
        rect mcon [expr {$x0 + 0.3}] [expr {$y - 0.085}] [expr {$x1 - 0.3}] [expr {$y + 0.085}]
    }
}

proc csi_opamp::pin {name layer x0 y0 x1 y1} {
    box $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}

proc csi_opamp::draw {} {
    load csi_opamp
    units microns
    snap internal
    lassign $::csi_opamp_size width height
    set nmos sky130_fd_pr__nfet_01v8
    set pmos sky130_fd_pr__pfet_01v8
    set lvt sky130_fd_pr__pfet_01v8_lvt

    # rails and well ties
    rect m1 0 0 $width 1.2
    tap psubdiff psubdiffcont 1.0 [expr {$width - 1.0}] 0.6
    rect m1 0 [expr {$height - 1.2}] $width $height
    rect nwell 7.5 11.0 52.5 $height
    tap nsubdiff nsubdiffcont 8.0 52.0 [expr {$height - 0.6}]

    # well ties on local interconnect only, below and above the input pair, for latch-up
    tap nsubdiff nsubdiffcont 8.0 52.0 11.65 0
    tap nsubdiff nsubdiffcont 8.0 52.0 34.25 0

    # mirror, abba of two-finger units: m3 drains on strips 1 and 7, m4 on 3 and 5
    set x 22.0
    set y 5.5
    device mirror $nmos 5 2 8 $x $y
    dummy mirror_left $nmos 5 2 [expr {$x - 12.04}] $y
    dummy mirror_right $nmos 5 2 [expr {$x + 12.04}] $y
    foreach dx {-12.04 12.04} {
        rect m1 [expr {$x + $dx - 0.5}] 1.0 [expr {$x + $dx + 0.5}] 3.0
    }
    gate_bar $x $y 5 2 8 0 7 1 0.16
    gate_via $x $y 5 2 8 3 1 0.16 8.8
    strip_bus $x 2 8 {1 7} 7.2
    wire m2 [gate $x 2 8 3] 7.2 [gate $x 2 8 3] 8.8
    wire m2 3.0 7.2 [strip $x 2 8 1] 7.2
    via2 3.0 7.2
    strip_bus $x 2 8 {3 5} 5.5
    wire m2 [strip $x 2 8 5] 5.5 37.9 5.5
    via2 37.9 5.5
    strip_bus $x 2 8 {0 2 4 6 8} 3.8
    foreach k {0 8} {
        wire m2 [strip $x 2 8 $k] 0.6 [strip $x 2 8 $k] 3.8
        via1 [strip $x 2 8 $k] 0.6
    }

    # second stage
    set x 42.0
    device stage2 $nmos 6.5 1 4 $x $y
    gate_bar $x $y 6.5 1 4 0 3 1 0.16
    gate_via $x $y 6.5 1 4 1 1 0.16 9.9
    strip_bus $x 1 4 {0 2 4} 3.1
    wire m2 $x 0.6 $x 3.1
    via1 $x 0.6
    strip_bus $x 1 4 {1 3} 7.5
    wire m2 [strip $x 1 4 3] 7.5 54.5 7.5
    via2 45.8 7.5

    # n1 riser, to the second stage gate and the capacitor top plates
    wire m3 37.9 5.5 37.9 16.0
    via2 37.9 9.9
    wire m2 37.9 9.9 62.5 9.9

    # input pair, abba abba abba of two-finger units sharing the tail strips
    set x 30.0
    set y 23.0
    device pair $lvt 20 1 24 $x $y
    dummy pair_left $lvt 20 1 [expr {$x - 17.36}] $y
    dummy pair_right $lvt 20 1 [expr {$x + 17.36}] $y
    foreach group {{2 5} {10 13} {18 21}} {
        lassign $group first last
        gate_bar $x $y 20 1 24 $first $last 1 0.205
        gate_via $x $y 20 1 24 [expr {$first + 1}] 1 0.205 34.0
    }
    foreach group {{0 1} {6 9} {14 17} {22 23}} {
        lassign $group first last
        gate_bar $x $y 20 1 24 $first $last -1 0.205
        gate_via $x $y 20 1 24 $first -1 0.205 12.0
    }
    wire m2 6.0 34.0 [gate $x 1 24 19] 34.0
    wire m2 6.0 30.0 6.0 34.0
    wire m2 0.2 30.0 6.0 30.0
    wire m2 0.2 12.0 [gate $x 1 24 22] 12.0
    strip_bus $x 1 24 {0 2 4 6 8 10 12 14 16 18 20 22 24} 30.0
    strip_bus $x 1 24 {1 7 9 15 17 23} 23.0
    wire m2 3.0 23.0 [strip $x 1 24 1] 23.0
    via2 3.0 23.0
    wire m3 3.0 7.2 3.0 23.0
    strip_bus $x 1 24 {3 5 11 13 19 21} 16.0
    via2 37.9 16.0
    foreach dx {-17.36 17.36} {
        via1 [expr {$x + $dx}] 27.0
        via2 [expr {$x + $dx}] 27.0
        wire m3 [expr {$x + $dx}] 27.0 [expr {$x + $dx}] 48.5
        via2 [expr {$x + $dx}] 48.5
    }

    # bias row: m7 on fingers 0 to 12, m5 on 13 to 26, m8 on 27 with its drain strip on the gate bar
    set y 43.0
    device bias $pmos 15 1 28 $x $y
    dummy bias_left $pmos 15 1 [expr {$x - 19.94}] $y
    dummy bias_right $pmos 15 1 [expr {$x + 19.94}] $y
    foreach dx {-19.94 19.94} {
        rect m1 [expr {$x + $dx - 0.5}] 50.5 [expr {$x + $dx + 0.5}] [expr {$height - 1.0}]
    }
    gate_bar $x $y 15 1 28 0 27 -1 0.205
    set diode [strip $x 1 28 28]
    rect m1 [gate $x 1 28 27] 35.065 [expr {$diode + 0.115}] 35.295
    rect m1 [expr {$diode - 0.115}] 35.065 [expr {$diode + 0.115}] 35.6
    gate_via $x $y 15 1 28 1 -1 0.205 34.9
    wire m2 5.0 34.9 [gate $x 1 28 1] 34.9
    wire m2 5.0 34.9 5.0 40.0
    wire m2 0.2 40.0 5.0 40.0
    strip_bus $x 1 28 {0 2 4 6 8 10 12} 45.0
    wire m2 [strip $x 1 28 12] 45.0 45.8 45.0
    via2 45.8 45.0
    strip_bus $x 1 28 {14 16 18 20 22 24 26} 41.0
    set riser [gate $x 1 24 20]
    via2 $riser 41.0
    via2 $riser 30.0
    wire m3 $riser 30.0 $riser 41.0
    strip_bus $x 1 28 {1 3 5 7 9 11 13 15 17 19 21 23 25 27} 48.5
    wire m2 [expr {$x - 17.36}] 48.5 [expr {$x + 17.36}] 48.5
    foreach k {1 15 25} {
        wire m2 [strip $x 1 28 $k] 48.5 [strip $x 1 28 $k] [expr {$height - 0.6}]
        via1 [strip $x 1 28 $k] [expr {$height - 0.6}]
    }

    # out riser to the top edge
    wire m3 45.8 7.5 45.8 [expr {$height - 3.0}]
    via2 45.8 [expr {$height - 3.0}]
    wire m2 45.8 [expr {$height - 3.0}] 45.8 [expr {$height - 0.2}]

    # nulling resistor, out below and zero above
    set x 54.5
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__res_high_po_1p41 rz l 4 guard 0
    place rz $x 10.5
    via1 $x 7.5
    via1 $x 13.5
    wire m2 $x 13.5 56.0 13.5
    via2 56.0 13.5
    wire m3 56.0 13.5 57.8 13.5

    # miller capacitor, 2 x 2 units on one bottom plate, left column mirrored
    set left 69.815
    set right 94.915
    set lower 23.085
    set upper 46.735
    foreach {name x y flip} [list cc1 $left $lower 1 cc2 $right $lower 0 \
            cc3 $left $upper 1 cc4 $right $upper 0] {
        box 0 0 0 0
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 $name w 22.77 l 22.77
        place $name $x $y
        if {$flip} {
            select cell $name
            sideways
            select clear
        }
    }
    rect m3 57.5 11.5 107.23 58.32
    rect m4 81.6 20.0 83.1 26.0
    rect m4 81.6 43.0 83.1 49.0
    rect m4 66.0 34.1 70.0 35.7
    rect m4 91.0 34.1 95.0 35.7
    rect m4 57.52 34.5 58.0 35.35
    rect m4 106.73 34.5 107.21 35.35
    via2 62.5 9.9
    via3 62.5 9.9
    rect m4 62.2 9.6 62.8 12.2

    # ports
    pin vss metal1 0 0 $width 1.2
    pin vdd metal1 0 [expr {$height - 1.2}] $width $height
    pin inm metal2 0 11.8 0.5 12.2
    pin inp metal2 0 29.8 0.5 30.2
    pin ibias metal2 0 39.8 0.5 40.2
    pin out metal2 45.6 [expr {$height - 0.5}] 46.0 $height
}

# the caller's snap and units come back afterwards
proc draw_csi_opamp {} {
    set snap [snap]
    set units [units]
    csi_opamp::draw
    snap $snap
    units {*}$units
}

# drawn and written when run alone
if {[file normalize [lindex $argv end]] eq [file normalize [info script]]} {
    draw_csi_opamp
    gds write [file normalize [file join [file dirname [info script]] .. build layout csi_opamp.gds]]
    quit -noprompt
}
