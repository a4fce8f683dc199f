drc off
units microns
snap internal

# The sequencer's GDS has a 1 nm grid, so Magic rescales its internal grid on reading it;
# every coordinate is given in microns, rounded to that grid.
proc internal {um} { return [format %.3f $um] }
proc um {value} { return $value }

proc rect {layer x1 y1 x2 y2} {
    box values [internal [expr {min($x1, $x2)}]] [internal [expr {min($y1, $y2)}]] \
        [internal [expr {max($x1, $x2)}]] [internal [expr {max($y1, $y2)}]]
    paint $layer
}

proc via {type x y {size 0.4}} {
    set half [expr {$size / 2.0}]
    rect $type [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# every joint is a named straight wire, horizontal or vertical, listed in bacsint_wires.txt
set wires {}
proc wire {name layer x1 y1 x2 y2 {width 0.4}} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x2 + $half}] $y2
    } elseif {$y1 == $y2} {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y2 + $half}]
    } else {
        error "wire $name is not straight"
    }
    lappend ::wires [format "%-28s %-7s %9.3f %9.3f %9.3f %9.3f %5.2f" $name $layer $x1 $y1 $x2 $y2 $width]
}

# label positions and bounding box of a leaf, in its own coordinates
proc leaf {cell} {
    load $cell
    select top cell
    lassign [box values] x1 y1 x2 y2
    set ::bbox($cell) [list [um $x1] [um $y1] [um $x2] [um $y2]]
}

proc pin_of {cell net} {
    load $cell
    select top cell
    if {[catch {findlabel $net}]} { error "$cell has no label $net" }
    lassign [box values] x1 y1 x2 y2
    return [list [um [expr {($x1 + $x2) / 2}]] [um [expr {($y1 + $y2) / 2}]]]
}

# place a leaf with its own origin at x y
proc place {cell instance x y} {
    load bacsint
    box values 0 0 0 0
    getcell $cell
    identify $instance
    select cell $instance
    lassign $::bbox($cell) cx1 cy1
    move to [internal [expr {$x + $cx1}]] [internal [expr {$y + $cy1}]]
    select clear
    set ::origin($instance) [list $x $y]
}

proc at {instance cell net} {
    lassign [pin_of $cell $net] px py
    lassign $::origin($instance) ox oy
    load bacsint
    return [list [expr {$ox + $px}] [expr {$oy + $py}]]
}

gds readonly true
gds read csi_integrator.gds
gds read csi_bias.gds
gds read csi_nonoverlap.gds
gds read csi_sequencer.gds
foreach cell {csi_integrator csi_bias csi_nonoverlap csi_sequencer} { leaf $cell }

set switches {s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b}
set phases {ph_s ph_r ph_d ph_p}

# floorplan: the sequencer at the bottom, then rows of driver and integrator, the bias in the middle
set sequencer_x 10.0
set sequencer_y 10.0
set driver_x 70.0
set gap_x [expr {$driver_x + [lindex $bbox(csi_nonoverlap) 2] + 1.2}]
set integrator_x [expr {$gap_x + 0.8 * [llength $switches] + 3.0}]
set row_pitch 122.0
set track_base 23.0
set integrator_lift [expr {$track_base + 0.8 * 14 + 1.0 - [lindex $bbox(csi_integrator) 1]}]

load bacsint -force
set y [expr {$sequencer_y + [lindex $bbox(csi_sequencer) 3] + 12.0}]
foreach k {0 1 2 3} {
    set row($k) $y
    set y [expr {$y + $row_pitch}]
}

# the bias sits in the driver column halfway between the ibias tracks of rows 1 and 2,
# so that ib0 and ib3 run equally far and ib1 and ib2 take equal folds
set ibias_offset [expr {$track_base + 0.8 * [llength $switches]}]
set ib1_y [lindex [pin_of csi_bias ib1] 1]
set ib2_y [lindex [pin_of csi_bias ib2] 1]
set bias_y [expr {($row(1) + $row(2)) / 2.0 + $ibias_offset - ($ib1_y + $ib2_y) / 2.0}]
set top_row_end [expr {$row(3) + $integrator_lift + [lindex $bbox(csi_integrator) 3]}]
set width [expr {$integrator_x + [lindex $bbox(csi_integrator) 2] + 8.0}]
set height [expr {$top_row_end + 8.0}]

place csi_sequencer sequencer $sequencer_x $sequencer_y
place csi_bias bias $driver_x $bias_y
foreach k {0 1 2 3} {
    place csi_nonoverlap driver$k $driver_x [expr {$row($k) - [lindex $bbox(csi_nonoverlap) 1]}]
    place csi_integrator integrator$k $integrator_x [expr {$row($k) + $integrator_lift}]
}

# supply ring, vdd outside on the edge, vss inside; sides on metal4, top and bottom on metal5
# the ring and the straps that reach the edge are the power pins; each piece is listed in power
set power {}
proc power_wire {net name layer x1 y1 x2 y2 width} {
    wire $name $layer $x1 $y1 $x2 $y2 $width
    set half [expr {$width / 2.0}]
    lappend ::power [list $net $layer [expr {min($x1, $x2) - ($x1 == $x2 ? $half : 0)}] \
        [expr {min($y1, $y2) - ($y1 == $y2 ? $half : 0)}] [expr {max($x1, $x2) + ($x1 == $x2 ? $half : 0)}] \
        [expr {max($y1, $y2) + ($y1 == $y2 ? $half : 0)}]]
}

proc ring {net offset} {
    set a [expr {$offset + 1.0}]
    set w $::width
    set h $::height
    power_wire $net ${net}_ring_left metal4 $a $offset $a [expr {$h - $offset}] 2.0
    power_wire $net ${net}_ring_right metal4 [expr {$w - $a}] $offset [expr {$w - $a}] [expr {$h - $offset}] 2.0
    power_wire $net ${net}_ring_bottom metal5 $offset $a [expr {$w - $offset}] $a 2.0
    power_wire $net ${net}_ring_top metal5 $offset [expr {$h - $a}] [expr {$w - $offset}] [expr {$h - $a}] 2.0
    foreach x [list $a [expr {$w - $a}]] {
        foreach y [list $a [expr {$h - $a}]] { via via4 $x $y 1.6 }
    }
}
ring vdd 0.0
ring vss 3.6
set ring_x(vdd) 1.0
set ring_x(vss) 4.6

# a leaf's supply rail on metal1 or metal2 at its left edge, lifted to metal4 and dropped
# to a metal5 strap that runs to the ring's left side
proc strap {name net layer x y strap_y column} {
    if {$layer eq "metal1"} {
        wire ${name}_rail metal1 [expr {$column - 0.4}] $y [expr {$x + 0.5}] $y 0.8
        via via1 $column $y
        wire ${name}_lift2 metal2 $column $y [expr {$column + 0.8}] $y
        via via2 [expr {$column + 0.8}] $y
        wire ${name}_lift3 metal3 $column $y [expr {$column + 0.8}] $y
    } else {
        wire ${name}_rail metal2 [expr {$column + 0.4}] $y [expr {$x + 0.5}] $y 0.8
        via via2 [expr {$column + 0.8}] $y
        wire ${name}_lift3 metal3 $column $y [expr {$column + 0.8}] $y
    }
    via via3 $column $y
    wire ${name}_drop metal4 $column $y $column $strap_y
    via via4 $column $strap_y 1.6
    wire ${name}_strap metal5 $::ring_x($net) $strap_y [expr {$column + 0.8}] $strap_y 1.6
    via via4 $::ring_x($net) $strap_y 1.6
}

foreach k {0 1 2 3} {
    lassign [at driver$k csi_nonoverlap vdd] px py
    strap driver${k}_vdd vdd metal2 $driver_x $py [expr {$row($k) - 5.2}] 68.1
    lassign [at driver$k csi_nonoverlap vss] px py
    strap driver${k}_vss vss metal1 $driver_x $py [expr {$row($k) - 2.0}] 66.6
}
lassign [at bias csi_bias vdd] px py
strap bias_vdd vdd metal1 $driver_x $py [expr {$bias_y - 7.2}] 68.1
lassign [at bias csi_bias vss] px py
strap bias_vss vss metal1 $driver_x $py [expr {$bias_y - 4.0}] 66.6

# the sequencer's metal5 stripes run out to the ring
foreach net {vdd vss} {
    lassign [at sequencer csi_sequencer $net] px py
    wire sequencer_${net}_strap metal5 $ring_x($net) $py [expr {$sequencer_x + 6.0}] $py 1.6
    via via4 $ring_x($net) $py 1.6
}

# the integrators' supplies as wide metal4 straps from the ring's bottom to its top. Each
# strap is fed at both ends and 14 um wide, so that at 0.3 mA a tap (the op-amps' 1.2 mA)
# the estimate printed below stays near half a millivolt
set strap_width 14.0
lassign [at integrator0 csi_integrator vss] vss_x
lassign [at integrator0 csi_integrator vdd] vdd_x
set strap_span(vss) [list [expr {$vss_x - 3.5}] [expr {$vss_x - 3.5 + $strap_width}]]
set strap_span(vdd) [list [expr {$vdd_x + 6.0 - $strap_width}] [expr {$vdd_x + 6.0}]]
# sheet and cut resistances from the kit's Magic extraction table, at 27 C; metal4's tc1 of
# 3.4e-3/K raises the strap's part by about a quarter at 105 C
set tap_current 0.3e-3
set metal4_sheet 0.047
set via3_cut 3.41
set via4_cut 0.38

# magic's via cut arrays: via3 0.2 on a 0.4 pitch within 0.06, via4 0.8 on 1.6 within 0.19
proc cuts {length border size pitch} {
    return [expr {max(1, int(($length - 2 * $border + $pitch - $size) / $pitch))}]
}

# worst drop among the taps of a line fed at both ends, by superposition of the tap currents
proc strap_drop {taps length ohm_per_um current} {
    if {$length <= 0 || $ohm_per_um <= 0} { error "strap needs a positive length and resistance" }
    set worst 0.0
    foreach s $taps {
        if {$s < 0 || $s > $length} { error "tap $s lies off the strap" }
        set drop 0.0
        foreach t $taps {
            set drop [expr {$drop + $current * $ohm_per_um * min($s, $t) * ($length - max($s, $t)) / $length}]
        }
        set worst [expr {max($worst, $drop)}]
    }
    return $worst
}

foreach net {vdd vss} {
    lassign $strap_span($net) left right
    set center [expr {($left + $right) / 2.0}]
    set a [expr {$net eq "vdd" ? 1.0 : 4.6}]
    power_wire $net integrator_${net}_strap metal4 $center 0.0 $center $height $strap_width
    foreach end [list $a [expr {$height - $a}]] {
        rect via4 $left [expr {$end - 0.8}] $right [expr {$end + 0.8}]
    }
    set taps {}
    foreach k {0 1 2 3} {
        lassign [at integrator$k csi_integrator $net] px py
        rect via3 [expr {$px - 0.2}] [expr {$py - 0.2}] [expr {$right - 0.3}] [expr {$py + 0.2}]
        lappend taps [expr {$py - $a}]
    }

    # the via4 row at one end is charged with all four taps
    set length [expr {$height - 2 * $a}]
    set ohm_per_um [expr {$metal4_sheet / $strap_width}]
    set via3_ohm [expr {$via3_cut / [cuts [expr {$right - 0.3 - $px + 0.2}] 0.06 0.2 0.4]}]
    set via4_ohm [expr {$via4_cut / [cuts $strap_width 0.19 0.8 1.6]}]
    set worst [expr {[strap_drop $taps $length $ohm_per_um $tap_current] + $tap_current * ($via3_ohm + 4 * $via4_ohm)}]
    puts [format "%s strap %.1f um wide, %.2f ohm end to end, worst drop %.3f mV at %.1f mA" \
        $net $strap_width [expr {$ohm_per_um * $length}] [expr {$worst * 1e3}] [expr {4 * $tap_current * 1e3}]]
}

# vin and vout as straight metal4 buses past the four integrators to the top edge; vin
# leaves its label's end of the track to clear the vss strap
set bus_offset(vin) 13.4
set bus_offset(vout) 0.0
foreach net {vin vout} {
    lassign [at integrator0 csi_integrator $net] px py
    set x [expr {$px + $bus_offset($net)}]
    wire ${net}_bus metal4 $x $py $x $height
    foreach k {0 1 2 3} {
        lassign [at integrator$k csi_integrator $net] px py
        via via3 $x $py
    }
    set edge($net) [list $x $height metal4 0.4]
}

# vref on a 3 um metal4 track of its own in the gap between the s58_b and s9 drops, where
# no other metal4 lies; a row of via3 cuts joins it to each integrator's vref track
set vref_width 3.0
lassign [at integrator0 csi_integrator vref] px vref_bottom
set vref_x [expr {$px + 20.4}]
wire vref_bus metal4 $vref_x [expr {$vref_bottom - 0.2}] $vref_x $height $vref_width
foreach k {0 1 2 3} {
    lassign [at integrator$k csi_integrator vref] px py
    rect via3 [expr {$vref_x - $vref_width / 2.0 + 0.3}] [expr {$py - 0.2}] [expr {$vref_x + $vref_width / 2.0 - 0.3}] [expr {$py + 0.2}]
}
set edge(vref) [list $vref_x $height metal4 $vref_width]

# channel below each integrator: one metal3 track a net, reached from its label by a metal4 drop
set channel_nets [concat $switches ibias trim0 trim1 trim2]
foreach k {0 1 2 3} {
    set i 0
    foreach net $channel_nets {
        set track_y [expr {$row($k) + $track_base + 0.8 * $i}]
        lassign [at integrator$k csi_integrator $net] px py
        wire integrator${k}_${net}_drop metal4 $px $py $px $track_y
        via via3 $px $py
        via via3 $px $track_y
        set track($k,$net) [list $track_y $px]
        incr i
    }
}

# driver outputs to their tracks through metal2 columns in the gap
foreach k {0 1 2 3} {
    set j 0
    foreach net $switches {
        lassign [at driver$k csi_nonoverlap $net] px py
        lassign $track($k,$net) track_y track_end
        set column [expr {$gap_x + 0.8 * $j}]
        wire driver${k}_${net}_out metal3 [expr {$px - 0.2}] $py $column $py
        via via2 $column $py
        wire driver${k}_${net}_column metal2 $column $py $column $track_y
        via via2 $column $track_y
        wire integrator${k}_${net}_track metal3 $column $track_y $track_end $track_y
        incr j
    }
}

# trim tracks run out to the left edge
foreach k {0 1 2 3} {
    foreach bit {0 1 2} {
        lassign $track($k,trim$bit) track_y track_end
        wire trim${k}_${bit}_track metal3 0.0 $track_y $track_end $track_y
        set edge(trim${k}_$bit) [list 0.0 $track_y metal3 0.4]
    }
}

# bias outputs to each integrator's ibias track through metal2 columns beside the bias;
# ib0 and ib3 run straight, ib1 and ib2 fold away from their tracks and back, by as much
# as makes each wire exactly as long as ib0
set ib_columns {0 {62.0 62.0} 1 {63.0 64.0} 2 {60.0 61.0} 3 {62.0 62.0}}
proc ib_length {k {layer ""}} {
    set total 0.0
    foreach line $::wires {
        lassign $line name wire_layer x1 y1 x2 y2
        if {![string match "ib${k}_*" $name] && $name ne "integrator${k}_ibias_drop"} continue
        if {$layer ne "" && $wire_layer ne $layer} continue
        set total [expr {$total + abs($x2 - $x1) + abs($y2 - $y1)}]
    }
    return $total
}
foreach k {0 3 1 2} {
    lassign [at bias csi_bias ib$k] px py
    lassign [dict get $ib_columns $k] column return
    lassign $track($k,ibias) track_y track_end
    wire ib${k}_out metal3 $column $py [expr {$px + 0.2}] $py
    via via2 $column $py
    if {$column == $return} {
        wire ib${k}_column metal2 $column $py $column $track_y 0.28
    } else {
        set straight [expr {abs($track_y - $py) + ($px + 0.2 - $column) + ($track_end - $return) + abs($return - $column)}]
        set fold [expr {([ib_length 0] - [ib_length 0 metal4] - $straight) / 2.0}]
        set turn_y [expr {$track_y < $py ? $py + $fold : $py - $fold}]
        wire ib${k}_column metal2 $column $py $column $turn_y 0.28
        wire ib${k}_turn metal2 $column $turn_y $return $turn_y 0.28
        foreach x [list $column $return] {
            rect metal2 [expr {$x - 0.14}] [expr {$turn_y - 0.14}] [expr {$x + 0.14}] [expr {$turn_y + 0.14}]
        }
        wire ib${k}_return metal2 $return $turn_y $return $track_y 0.28
    }
    via via2 $return $track_y
    wire ib${k}_track metal3 $return $track_y $track_end $track_y
}
foreach k {0 1 2 3} {
    puts [format "ib%d %.3f um (metal2 %.3f, metal3 %.3f, metal4 %.3f)" $k [ib_length $k] \
        [ib_length $k metal2] [ib_length $k metal3] [ib_length $k metal4]]
}
lassign [at bias csi_bias iref] px py
wire iref_in metal3 0.0 $py [expr {$px + 0.2}] $py
set edge(iref) [list 0.0 $py metal3 0.4]

# phases from the sequencer's top edge straight up to each driver's inputs
foreach k {0 1 2 3} {
    foreach phase $phases {
        lassign [at sequencer csi_sequencer $phase$k] sx sy
        lassign [at driver$k csi_nonoverlap $phase] px py
        set top [expr {$sequencer_y + [lindex $bbox(csi_sequencer) 3]}]
        wire ${phase}${k}_column metal2 $sx $top $sx $py 0.28
        via via2 $sx $py
        wire ${phase}${k}_in metal3 $sx $py [expr {$px + 0.2}] $py
        set inner($phase$k) [list $sx [expr {$top + 4.0}] metal2]
    }
}

# sequencer inputs straight down to the bottom edge
foreach net {clk rst_n comp_en} {
    lassign [at sequencer csi_sequencer $net] sx sy
    wire ${net}_in metal2 $sx 0.0 $sx $sequencer_y 0.28
    set edge($net) [list $sx 0.0 metal2 0.28]
}

set file [open bacsint_wires.txt w]
puts $file [join $wires \n]
close $file

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "bacsint %.2f x %.2f um" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]]]

# pins, labels and the abstract
source [file join [file dirname [info script]] bacsint_pins.tcl]
quit -noprompt
