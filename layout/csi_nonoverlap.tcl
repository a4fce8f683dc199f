drc off
units internal
snap internal
addpath $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/mag

proc internal {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via {type x y} { rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

proc column {layer x y1 y2} { rect $layer [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}] }

# place a generated device centred on x y
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[internal $x] - ($x2 - $x1) / 2}] [expr {[internal $y] - ($y2 - $y1) / 2}]
    select clear
}

# a pin rises on metal2 from x y to the track of its net
proc pin {net x y} { lappend ::pins($net) [list $x $y] }

load csi_nonoverlap -force
array set pins {}

set row 0.0
set vss_rail [list [expr {$row - 1.2}] [expr {$row - 0.4}]]
set vdd_rail [list [expr {$row - 2.4}] [expr {$row - 1.6}]]

# devices of one delay chain and one output driver, as in the schematic
set delay_devices {
    XN1 nfet_01v8 0.42 2.7 x1 a vss
    XP1 pfet_01v8 0.42 1.05 x1 a vdd
    XN2 nfet_01v8 0.42 2.7 x2 x1 vss
    XP2 pfet_01v8 0.42 1.05 x2 x1 vdd
    XLN nfet_01v8 0.42 2.7 vss x2 vss
    XLP pfet_01v8 0.42 1.05 vdd x2 vdd
    XN3 nfet_01v8 0.42 0.15 x3 x2 vss
    XP3 pfet_01v8 0.84 0.15 x3 x2 vdd
    XN4 nfet_01v8 0.42 0.15 y x3 vss
    XP4 pfet_01v8 0.84 0.15 y x3 vdd
}
set output_devices {
    XTN nfet_01v8 0.65 0.15 a vdd t
    XTP pfet_01v8 1.5 0.15 a vss t
    XIN nfet_01v8 0.42 0.15 m a vss
    XIP pfet_01v8 1.5 0.15 m a vdd
    XYN nfet_01v8 wn 0.15 y t vss
    XYP pfet_01v8 wp 0.15 y t vdd
    XBN nfet_01v8 wn 0.15 y_b m vss
    XBP pfet_01v8 wp 0.15 y_b m vdd
}

# instance, devices, ports joined to nets, output sizes
set delays {
    XDS {a ph_s y delayed_s}
    XDR {a ph_r y delayed_r}
    XDD {a ph_d y delayed_d}
    XDP {a ph_p y delayed_p}
}
set gates {
    XGS nand2_1 {A ph_s B delayed_s Y open_s}
    XGR nand2_1 {A ph_r B delayed_r Y open_r}
    XGD nand2_1 {A ph_d B delayed_d Y open_d}
    XGP nand2_1 {A ph_p B delayed_p Y open_p}
    XGN nor2_1 {A ph_p B delayed_p Y close_n}
}
set outputs {
    XO1 {a open_s y s1 y_b s1_b} 0.65 2
    XO4 {a open_r y s4 y_b s4_b} 0.8 2.4
    XO9 {a open_d y s9 y_b s9_b} 0.42 1.26
    XO58 {a open_p y s58 y_b s58_b} 1.3 4
    XO23 {a close_n y s23_b y_b s23} 1.3 4
}

# the row's transistor list, with local nets named after their instance
set transistors {}
foreach {instance ports} $delays {
    foreach {name model w l drain gate source} $delay_devices {
        set nets {}
        foreach net [list $drain $gate $source] {
            if {[dict exists $ports $net]} {
                lappend nets [dict get $ports $net]
            } elseif {$net in {vdd vss}} {
                lappend nets $net
            } else {
                lappend nets ${instance}_$net
            }
        }
        lappend transistors ${instance}_$name $model $w $l {*}$nets
    }
}
set driver_transistors {}
foreach {instance ports wn wp} $outputs {
    foreach {name model w l drain gate source} $output_devices {
        set w [string map [list wn $wn wp $wp] $w]
        set nets {}
        foreach net [list $drain $gate $source] {
            if {[dict exists $ports $net]} {
                lappend nets [dict get $ports $net]
            } elseif {$net in {vdd vss}} {
                lappend nets $net
            } else {
                lappend nets ${instance}_$net
            }
        }
        lappend driver_transistors ${instance}_$name $model $w $l {*}$nets
    }
}

# a device's strip lies l / 2 + 0.145 from its centre; its drain and source leave on
# metal1 stubs to vias at reach, and neighbouring nwells stay 1.27 um apart
proc reach {l} { return [expr {max(1.6, $l / 2.0 + 0.745)}] }
proc pitch {l1 l2} {
    return [expr {max([reach $l1] + [reach $l2] + 1.0, $l1 / 2.0 + $l2 / 2.0 + 0.29 + 3.0)}]
}

proc draw_transistors {list x section} {
    global row vss_rail vdd_rail low_top
    set low_top($section) 3.0
    set previous {}
    foreach {name model w l drain gate source} $list {
        if {$previous ne ""} { set x [expr {$x + [pitch $previous $l]}] }
        set previous $l
        set cx $x
        set cy [expr {$row + $w / 2.0 + 1.4}]
        device $name sky130_fd_pr__$model $cx $cy w $w l $l nf 1 viagb 100
        set strip [expr {$l / 2.0 + 0.145}]
        set out [reach $l]

        # drain left, source right, gate over the top; the unused lower gate pad is widened for its area
        rect metal1 [expr {$cx - $out}] [expr {$cy - 0.13}] [expr {$cx - $strip}] [expr {$cy + 0.13}]
        rect metal1 [expr {$cx + $strip}] [expr {$cy - 0.13}] [expr {$cx + $out}] [expr {$cy + 0.13}]
        rect metal1 [expr {$cx - 0.145}] [expr {$cy + $w / 2.0 + 0.25}] [expr {$cx + 0.145}] [expr {$cy + $w / 2.0 + 1.5}]
        rect metal1 [expr {$cx - 0.25}] [expr {$cy - $w / 2.0 - 0.39}] [expr {$cx + 0.25}] [expr {$cy - $w / 2.0 - 0.205}]
        via via1 $cx [expr {$cy + $w / 2.0 + 1.35}]
        pin $gate $cx [expr {$cy + $w / 2.0 + 1.35}]

        # a terminal on the device's own rail drops to it, every other one rises to its track
        foreach net [list $drain $source] side {-1 1} {
            set px [expr {$cx + $side * $out}]
            if {$net eq "vss" && [string match nfet* $model]} {
                rect metal1 [expr {$px - 0.2}] [lindex $vss_rail 0] [expr {$px + 0.2}] [expr {$cy + 0.2}]
            } elseif {$net eq "vdd" && [string match pfet* $model]} {
                via via1 $px $cy
                column metal2 $px [lindex $vdd_rail 0] $cy
            } else {
                via via1 $px $cy
                pin $net $px $cy
            }
        }

        # guard ring to its rail
        set ring [expr {$cy - $w / 2.0 - 0.78}]
        if {[string match pfet* $model]} {
            rect metal1 [expr {$cx - 0.2}] [expr {$row - 0.2}] [expr {$cx + 0.2}] $ring
            via via1 $cx $row
            rect metal2 [expr {$cx - 0.2}] [lindex $vdd_rail 0] [expr {$cx + 0.2}] $row
        } else {
            rect metal1 [expr {$cx - 0.2}] [lindex $vss_rail 0] [expr {$cx + 0.2}] $ring
        }
        set low_top($section) [expr {max($low_top($section), $cy + $w / 2.0 + 1.6)}]
    }
    return $x
}

# delay chains, side by side in one orientation
set x 3.0
set x [draw_transistors $transistors $x delay]

# kit gates, each with a tap cell on its left for its well and substrate; the pins leave
# on metal1 stubs, B to the left and A and Y to the right, since the cell holds no metal1 inside
set x [expr {$x + [reach 0.15] + 3.0}]
foreach {instance cell ports} $gates {
    set tap_x $x
    set x0 [expr {$x + 0.46}]
    box values [internal $tap_x] [internal $row] [internal $tap_x] [internal $row]
    getcell sky130_fd_sc_hd__tapvpwrvgnd_1
    select clear
    box values [internal $x0] [internal $row] [internal $x0] [internal $row]
    getcell sky130_fd_sc_hd__$cell
    identify $instance
    select clear
    if {$cell eq "nand2_1"} {
        set access {B 0.26 1.19 A 1.1075 1.2 Y 0.7 2.0}
    } else {
        set access {B 0.26 1.2 A 1.12 1.2 Y 0.26 2.0}
    }
    set ends [dict create B [expr {$tap_x - 0.84}] A [expr {$x0 + 2.38}] Y [expr {$x0 + 3.18}]]
    foreach {port px py} $access {
        set px [expr {$x0 + $px}]
        set py [expr {$row + $py}]
        set end [dict get $ends $port]
        rect mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
        rect metal1 [expr {min($px - 0.145, $end)}] [expr {$py - 0.115}] [expr {max($px + 0.145, $end)}] [expr {$py + 0.115}]
        via via1 $end $py
        pin [dict get $ports $port] $end $py
    }

    # rails of the pair down to the row's rails
    set right [expr {$x0 + 1.38}]
    rect metal1 $tap_x [lindex $vss_rail 0] $right [expr {$row + 0.24}]
    via via1 [expr {$x0 + 0.69}] [expr {$row + 2.72}]
    column metal2 [expr {$x0 + 0.69}] [lindex $vdd_rail 0] [expr {$row + 2.72}]
    set x [expr {$x0 + 6.0}]
}

# output drivers
set x [expr {$x + [reach 0.15]}]
set x [draw_transistors $driver_transistors $x output]

# rails along the whole cell; the vss and vdd tracks join them at the end
set end [expr {$x + [reach 0.15] + 1.5}]
set width [expr {$end + 3.0}]
rect metal1 0 [lindex $vss_rail 0] $width [lindex $vss_rail 1]
rect metal2 0 [lindex $vdd_rail 0] $width [lindex $vdd_rail 1]
via via1 $end [expr {$row - 0.8}]
pin vss $end [expr {$row - 0.8}]
pin vdd [expr {$end + 1.2}] [expr {$row - 2.0}]

# one metal3 track for every net; phases run to the left edge, switch drives to the right edge
set inputs {ph_s ph_r ph_d ph_p}
set drives {s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b}
proc span {net} {
    global pins inputs drives width
    set xs {}
    foreach p $pins($net) { lappend xs [lindex $p 0] }
    set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $inputs} { set xmin 0 }
    if {$net in $drives} { set xmax $width }
    return [list $net $xmin $xmax]
}

# tracks from base up, each reused once its last net has ended; returns the next free height
proc draw_tracks {nets base} {
    global pins track
    set spans {}
    foreach net $nets { lappend spans [span $net] }
    set track_end {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net xmin xmax
        set k 0
        while {$k < [llength $track_end] && [lindex $track_end $k] > $xmin - 1.0} { incr k }
        if {$k == [llength $track_end]} { lappend track_end $xmax } else { lset track_end $k $xmax }
        set y [expr {$base + 0.8 * $k}]
        set track($net) $y
        rect metal3 $xmin [expr {$y - 0.2}] $xmax [expr {$y + 0.2}]
        foreach p $pins($net) {
            lassign $p px py
            column metal2 $px $py $y
            via via2 $px $y
        }
    }
    return [expr {$base + 0.8 * [llength $track_end]}]
}

# nets inside one chain or driver run just over their own devices, because every femtofarad
# on the slow nodes of a delay chain lengthens the non-overlap; the shared nets run above them
set local(delay) {}
set local(output) {}
set shared {}
foreach net [array names pins] {
    if {[string match XD*_* $net]} {
        lappend local(delay) $net
    } elseif {[string match XO*_* $net]} {
        lappend local(output) $net
    } else {
        lappend shared $net
    }
}
set base 0
foreach section {delay output} {
    set base [expr {max($base, [draw_tracks $local($section) [expr {$low_top($section) + 1.0}]])}]
}
set height [expr {[draw_tracks $shared [expr {$base + 0.8}]] + 1.0}]

# ports in the schematic's order
set index 0
foreach net [concat $inputs $drives vdd vss] {
    if {$net eq "vdd"} {
        box values 0 [internal [lindex $vdd_rail 0]] [internal 0.4] [internal [lindex $vdd_rail 1]]
        label $net center metal2
    } elseif {$net eq "vss"} {
        box values 0 [internal [lindex $vss_rail 0]] [internal 0.4] [internal [lindex $vss_rail 1]]
        label $net center metal1
    } else {
        set y $track($net)
        if {$net in $inputs} { set x1 0 } else { set x1 [expr {$width - 0.4}] }
        box values [internal $x1] [internal [expr {$y - 0.2}]] [internal [expr {$x1 + 0.4}]] [internal [expr {$y + 0.2}]]
        label $net center metal3
        puts [format "pin %s %s edge y %.2f um" $net [expr {$net in $inputs ? "left" : "right"}] [expr {$y - [lindex $vdd_rail 0]}]]
    }
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "csi_nonoverlap %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write csi_nonoverlap.gds
quit -noprompt
