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

# a pin rises on metal2 from x y to the track of its net in the row being drawn
proc pin {net x y} { lappend ::pins($net) [list $x $y] }

load csi_nonoverlap -force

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

# instances and their ports, as in the schematic
array set ports {
    XDS {a ph_s y delayed_s}
    XDR {a ph_r y delayed_r}
    XDD {a ph_d y delayed_d}
    XDP {a ph_p y delayed_p}
    XGS {A ph_s B delayed_s Y open_s}
    XGR {A ph_r B delayed_r Y open_r}
    XGD {A ph_d B delayed_d Y open_d}
    XGP {A ph_p B delayed_p Y open_p}
    XGN {A ph_p B delayed_p Y close_n}
    XO1 {a open_s y s1 y_b s1_b}
    XO4 {a open_r y s4 y_b s4_b}
    XO9 {a open_d y s9 y_b s9_b}
    XO58 {a open_p y s58 y_b s58_b}
    XO23 {a close_n y s23_b y_b s23}
}
array set cell {XGS nand2_1 XGR nand2_1 XGD nand2_1 XGP nand2_1 XGN nor2_1}
array set sizes {
    XO1 {wn 0.65 wp 2}
    XO4 {wn 0.8 wp 2.4}
    XO9 {wn 0.42 wp 1.26}
    XO58 {wn 1.3 wp 4}
    XO23 {wn 1.3 wp 4}
}

# rows from the bottom: two delay chains each, then the gates with two drivers, then three drivers
set rows {
    {delay {XDS XDR}}
    {delay {XDD XDP}}
    {gates {XGS XGR XGD XGP XGN} output {XO1 XO4}}
    {output {XO9 XO58 XO23}}
}
set start 4.5
set gate_pitch 6.46

# transistor list of some instances, with local nets named after their instance
proc transistors {devices instances} {
    global ports sizes
    set list {}
    foreach instance $instances {
        set map {}
        if {[info exists sizes($instance)]} { set map $sizes($instance) }
        foreach {name model w l drain gate source} $devices {
            set w [string map $map $w]
            set nets {}
            foreach net [list $drain $gate $source] {
                if {[dict exists $ports($instance) $net]} {
                    lappend nets [dict get $ports($instance) $net]
                } elseif {$net in {vdd vss}} {
                    lappend nets $net
                } else {
                    lappend nets ${instance}_$net
                }
            }
            lappend list ${instance}_$name $model $w $l {*}$nets
        }
    }
    return $list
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

# kit gates, each with a tap cell on its left for its well and substrate; the pins leave
# on metal1 stubs, B to the left and A and Y to the right, since the cell holds no metal1 inside
proc gate_access {name tap_x} {
    set x0 [expr {$tap_x + 0.46}]
    if {$name eq "nand2_1"} {
        set access {B 0.26 1.19 A 1.1075 1.2 Y 0.7 2.0}
    } else {
        set access {B 0.26 1.2 A 1.12 1.2 Y 0.26 2.0}
    }
    set ends [dict create B [expr {$tap_x - 0.84}] A [expr {$x0 + 2.38}] Y [expr {$x0 + 3.18}]]
    set list {}
    foreach {port px py} $access { lappend list $port [expr {$x0 + $px}] $py [dict get $ends $port] }
    return $list
}

proc draw_gates {instances x} {
    global row vss_rail vdd_rail ports cell gate_pitch
    foreach instance $instances {
        set tap_x $x
        set x0 [expr {$x + 0.46}]
        box values [internal $tap_x] [internal $row] [internal $tap_x] [internal $row]
        getcell sky130_fd_sc_hd__tapvpwrvgnd_1
        select clear
        box values [internal $x0] [internal $row] [internal $x0] [internal $row]
        getcell sky130_fd_sc_hd__$cell($instance)
        identify $instance
        select clear
        foreach {port px py end} [gate_access $cell($instance) $tap_x] {
            set py [expr {$row + $py}]
            rect mcon [expr {$px - 0.085}] [expr {$py - 0.085}] [expr {$px + 0.085}] [expr {$py + 0.085}]
            rect metal1 [expr {min($px - 0.145, $end)}] [expr {$py - 0.115}] [expr {max($px + 0.145, $end)}] [expr {$py + 0.115}]
            via via1 $end $py
            pin [dict get $ports($instance) $port] $end $py
        }

        # rails of the pair down to the row's rails
        set right [expr {$x0 + 1.38}]
        rect metal1 $tap_x [lindex $vss_rail 0] $right [expr {$row + 0.24}]
        via via1 [expr {$x0 + 0.69}] [expr {$row + 2.72}]
        column metal2 [expr {$x0 + 0.69}] [lindex $vdd_rail 0] [expr {$row + 2.72}]
        set x [expr {$x + $gate_pitch}]
    }
    return $x
}

# nets of each row; a net in more than one row rises between them on metal4
set inputs {ph_s ph_r ph_d ph_p}
set drives {s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b}
set index 0
foreach spec $rows {
    foreach {kind instances} $spec {
        foreach instance $instances {
            foreach {port net} $ports($instance) {
                lappend rows_of($net) $index
                if {$kind eq "delay" && $net in $inputs} { set edge_row($net) $index }
            }
        }
    }
    incr index
}

# each riser stands beside the net's first pin on the gates, so the gates row holds
# short tracks and the long runs stay in the rows of the chains and drivers
set x $start
foreach spec $rows {
    if {![dict exists $spec gates]} { continue }
    foreach instance [dict get $spec gates] {
        foreach {port px py end} [gate_access $cell($instance) $x] {
            set net [dict get $ports($instance) $port]
            if {[llength [lsort -unique $rows_of($net)]] > 1 && ![info exists riser($net)]} {
                set riser($net) [expr {$end + 0.6}]
            }
        }
        set x [expr {$x + $gate_pitch}]
    }
}

proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# one metal3 track for every net of the row; phases run to the left edge in the row of their
# chain, switch drives to the right edge
proc span {net} {
    global pins riser inputs drives row_width edge_row row_index
    set xs {}
    if {[info exists pins($net)]} {
        foreach p $pins($net) { lappend xs [lindex $p 0] }
    }
    if {[info exists riser($net)]} { lappend xs $riser($net) }
    set xmin [expr {[tcl::mathfunc::min {*}$xs] - 0.2}]
    set xmax [expr {[tcl::mathfunc::max {*}$xs] + 0.2}]
    if {$net in $inputs && $edge_row($net) == $row_index} { set xmin 0 }
    if {$net in $drives} { set xmax $row_width }
    return [list $net $xmin $xmax]
}

# tracks from base up, each reused once its last net has ended; returns the next free height
proc draw_tracks {nets base} {
    global pins track riser levels row_index
    set spans {}
    foreach net $nets { lappend spans [span $net] }
    set track_end {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net xmin xmax
        set k 0
        while {$k < [llength $track_end] && [lindex $track_end $k] > $xmin - 1.0} { incr k }
        if {$k == [llength $track_end]} { lappend track_end $xmax } else { lset track_end $k $xmax }
        set y [expr {$base + 0.8 * $k}]
        set track($row_index,$net) $y
        rect metal3 $xmin [expr {$y - 0.2}] $xmax [expr {$y + 0.2}]
        if {[info exists pins($net)]} {
            foreach p $pins($net) {
                lassign $p px py
                column metal2 $px $py $y
                via via2 $px $y
            }
        }
        if {[info exists riser($net)]} {
            via3 $riser($net) $y
            lappend levels($net) $y
        }
    }
    return [expr {$base + 0.8 * [llength $track_end]}]
}

set row 0.0
set row_index 0
set row_list {}
foreach spec $rows {
    array unset pins
    array unset low_top
    set vss_rail [list [expr {$row - 1.2}] [expr {$row - 0.4}]]
    set vdd_rail [list [expr {$row - 2.4}] [expr {$row - 1.6}]]
    lappend row_list $row

    set x $start
    set sections {}
    foreach {kind instances} $spec {
        switch $kind {
            delay {
                set last [draw_transistors [transistors $delay_devices $instances] $x delay]
                set x [expr {$last + [reach 0.15] + 3.0}]
            }
            gates {
                set x [expr {[draw_gates $instances $x] + [reach 0.15]}]
            }
            output {
                set last [draw_transistors [transistors $output_devices $instances] $x output]
                set x [expr {$last + [reach 0.15]}]
            }
        }
        if {$kind ne "gates"} { lappend sections $kind }
    }

    # the row's vss and vdd tracks join its rails at its end
    set end [expr {$last + [reach 0.15] + 1.5}]
    set row_width [expr {$end + 3.0}]
    if {[info exists pins(vss)] || [info exists pins(vdd)]} {
        via via1 $end [expr {$row - 0.8}]
        pin vss $end [expr {$row - 0.8}]
        via via1 [expr {$end + 1.2}] [expr {$row - 2.0}]
        pin vdd [expr {$end + 1.2}] [expr {$row - 2.0}]
    }

    # nets inside one chain or driver run just over their own devices, because every femtofarad
    # on the slow nodes of a delay chain lengthens the non-overlap; the shared nets run above them
    set local(delay) {}
    set local(output) {}
    set shared {}
    foreach net [lsort [array names pins]] {
        if {[string match XD*_* $net]} {
            lappend local(delay) $net
        } elseif {[string match XO*_* $net]} {
            lappend local(output) $net
        } else {
            lappend shared $net
        }
    }
    foreach net [array names riser] {
        if {$row_index in $rows_of($net) && $net ni $shared} { lappend shared $net }
    }
    set base 0
    foreach section $sections {
        set base [expr {max($base, [draw_tracks $local($section) [expr {$low_top($section) + 1.0}]])}]
    }
    set top [draw_tracks $shared [expr {$base + 0.8}]]
    lappend row_widths $row_width
    set row [expr {$top + 2.4}]
    incr row_index
}
set top_row [lindex $row_list end]

# risers between the rows
foreach net [array names riser] {
    set ys [lsort -real $levels($net)]
    column metal4 $riser($net) [lindex $ys 0] [lindex $ys end]
}

# rails of every row run the whole width; straps at both edges join them
set width [tcl::mathfunc::max {*}$row_widths]
foreach row $row_list {
    rect metal1 0 [expr {$row - 1.2}] $width [expr {$row - 0.4}]
    rect metal2 0 [expr {$row - 2.4}] $width [expr {$row - 1.6}]
}
foreach x1 [list 0 [expr {$width - 1.0}]] {
    rect metal1 $x1 -1.2 [expr {$x1 + 1.0}] [expr {$top_row - 0.4}]
    rect metal2 $x1 -2.4 [expr {$x1 + 1.0}] [expr {$top_row - 1.6}]
}

# switch drives reach the right edge
foreach net $drives {
    set index $rows_of($net)
    set y $track($index,$net)
    rect metal3 [expr {[lindex $row_widths $index] - 0.4}] [expr {$y - 0.2}] $width [expr {$y + 0.2}]
}

# ports in the schematic's order
set index 0
set bottom -2.4
foreach net [concat $inputs $drives vdd vss] {
    if {$net eq "vdd"} {
        box values 0 [internal -2.4] [internal 0.4] [internal -1.6]
        label $net center metal2
    } elseif {$net eq "vss"} {
        box values 0 [internal -1.2] [internal 0.4] [internal -0.4]
        label $net center metal1
    } else {
        if {$net in $inputs} {
            set y $track($edge_row($net),$net)
            set x1 0
        } else {
            set y $track($rows_of($net),$net)
            set x1 [expr {$width - 0.4}]
        }
        box values [internal $x1] [internal [expr {$y - 0.2}]] [internal [expr {$x1 + 0.4}]] [internal [expr {$y + 0.2}]]
        label $net center metal3
        puts [format "pin %s %s edge y %.2f um" $net [expr {$net in $inputs ? "left" : "right"}] [expr {$y - $bottom}]]
    }
    port make [incr index]
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "csi_nonoverlap %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write csi_nonoverlap.gds
quit -noprompt
