drc off
units internal
snap internal

proc internal {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via {type x y} { rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# a one-finger nfet with its gate contact on top and its diffusion from y up; the generator
# puts the lower-left corner of its box 8.29 um left of the channel's centre and 0.13 um below it
proc unit {name x y w} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__nfet_01v8 $name w $w l 16 nf 1 guard 0 topc 1 botc 0
    select cell $name
    move to [internal [expr {$x - 8.29}]] [internal [expr {$y - 0.13}]]
    select clear
}

load csi_bias -force

# unit widths as in the schematic
set unit_width {dummy 4 iref 4 ib0 4 ib1 4 ib2 4 ib3 4}
set widest [tcl::mathfunc::max {*}[dict values $unit_width]]

set pitch 17.5
set row 3.0
set strip 8.145
set gate_bar [list [expr {$row + $widest + 0.16}] [expr {$row + $widest + 0.39}]]
set tracks {ib0 ib1 ib2 ib3 iref}
set track_base [expr {$row + $widest + 1.6}]
set order {dummy ib0 ib1 ib2 ib3 iref iref ib3 ib2 ib1 ib0 dummy}
set width [expr {[llength $order] * $pitch + 1.0}]
set height [expr {$track_base + 0.8 * [llength $tracks] + 1.6}]

# vss rail with its substrate tap, vdd rail on top
rect metal1 0 0 $width 1.2
rect psubdiff 1.0 0.35 [expr {$width - 1.0}] 0.85
rect locali 1.02 0.45 [expr {$width - 1.02}] 0.75
rect psubdiffcont 1.12 0.515 [expr {$width - 1.12}] 0.685
rect mcon 1.3 0.515 [expr {$width - 1.3}] 0.685
rect metal1 0 [expr {$height - 1.2}] $width $height

# mirror row, every source on the vss rail, every drain up to its track
set k 0
foreach net $order {
    set cx [expr {1.0 + $pitch * ($k + 0.5)}]
    set w [dict get $unit_width $net]
    set cy [expr {$row + $w / 2.0}]
    if {$net eq "dummy"} {
        unit XMD$k $cx $row $w
        rect metal1 [expr {$cx - 8.26}] 0.6 [expr {$cx + 8.26}] [expr {$row + $w + 0.435}]
    } else {
        unit XM$k $cx $row $w
        rect metal1 [expr {$cx - $strip - 0.115}] 0.6 [expr {$cx - $strip + 0.115}] $cy
        rect metal1 [expr {$cx - 7.98}] [expr {$row + $w + 0.16}] [expr {$cx + 7.98}] [lindex $gate_bar 1]
        via via1 [expr {$cx + $strip}] $cy
        set y [expr {$track_base + 0.8 * [lsearch $tracks $net]}]
        rect metal2 [expr {$cx + $strip - 0.2}] [expr {$cy - 0.2}] [expr {$cx + $strip + 0.2}] [expr {$y + 0.2}]
        via via2 [expr {$cx + $strip}] $y
        if {$net eq "iref"} {
            # diode: the drain strip runs up into the gate bar
            rect metal1 [expr {$cx + $strip - 0.115}] $cy [expr {$cx + $strip + 0.115}] [lindex $gate_bar 1]
        }
    }
    incr k
}

# one gate bar over every mirror unit
set first [expr {1.0 + $pitch * 1.5 - 7.98}]
set last [expr {1.0 + $pitch * ([llength $order] - 1.5) + 7.98}]
rect metal1 $first [lindex $gate_bar 0] $last [lindex $gate_bar 1]

# tracks across the whole cell, so every output is reachable from either side
foreach net $tracks {
    set y [expr {$track_base + 0.8 * [lsearch $tracks $net]}]
    rect metal3 0 [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# ports in the schematic's order, on the left edge
set index 0
foreach net {iref ib0 ib1 ib2 ib3 vdd vss} {
    if {$net eq "vdd"} {
        box values 0 [internal [expr {$height - 1.2}]] [internal 0.4] [internal $height]
        label $net center metal1
    } elseif {$net eq "vss"} {
        box values 0 0 [internal 0.4] [internal 1.2]
        label $net center metal1
    } else {
        set y [expr {$track_base + 0.8 * [lsearch $tracks $net]}]
        box values 0 [internal [expr {$y - 0.2}]] [internal 0.4] [internal [expr {$y + 0.2}]]
        label $net center metal3
    }
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "csi_bias %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write csi_bias.gds
quit -noprompt
