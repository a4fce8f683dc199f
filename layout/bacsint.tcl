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


# a via listed in the wire list as a point, so that the estimates can be checked against it
proc tap {name type x y} {
    via $type $x $y
    lappend ::wires [format "%-28s %-7s %9.3f %9.3f %9.3f %9.3f %5.2f" $name $type $x $y $x $y 0.4]
}

# the edge of a leaf that a label lies on
proc side_of {cell net} {
    lassign [pin_of $cell $net] px py
    load bacsint
    lassign $::bbox($cell) x1 y1 x2 y2
    set distances [list left [expr {$px - $x1}] right [expr {$x2 - $px}] bottom [expr {$py - $y1}] top [expr {$y2 - $py}]]
    set side left
    set least 1e9
    foreach {name distance} $distances {
        if {$distance < $least} { set side $name; set least $distance }
    }
    return $side
}

proc width_of {cell} { lassign $::bbox($cell) x1 y1 x2 y2; return [expr {$x2 - $x1}] }
proc height_of {cell} { lassign $::bbox($cell) x1 y1 x2 y2; return [expr {$y2 - $y1}] }

set switches {s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b}
set phases {ph_s ph_r ph_d ph_p}
set channel_nets [concat $switches ibias trim0 trim1 trim2]

# floorplan, left to right: the ring, the sequencer at the foot of a narrow strip, a channel of
# 16 phase columns, the drivers' supply columns, the drivers, the gap columns to the channels,
# and the integrators stacked in one orientation with the bias between rows 1 and 2
set ring_inner 5.6
set sequencer_x 8.0
set sequencer_w [width_of csi_sequencer]
set channel_x [expr {$sequencer_x + $sequencer_w + 2.0}]
set supply_x(vdd) [expr {$channel_x + 0.8 * 16 + 1.6}]
set supply_x(vss) [expr {$supply_x(vdd) + 3.6}]
set driver_x [expr {$supply_x(vss) + 3.0}]
set gap_x [expr {$driver_x + [width_of csi_nonoverlap] + 1.2}]
set ib_x [expr {$gap_x + 0.8 * [llength $switches] + 0.4}]
set integrator_left [expr {$ib_x + 0.8 * 8 + 1.2}]
set width [expr {$integrator_left + [width_of csi_integrator] + 7.0}]

# rows: a channel of 14 metal3 tracks, then the integrator above it
set row_pitch 87.5
set track_base 1.0
set integrator_lift [expr {$track_base + 0.8 * [llength $channel_nets] + 1.4}]
set bias_gap [expr {[height_of csi_bias] + 1.8}]
set row(0) 8.0
set row(1) [expr {$row(0) + $row_pitch}]
set row(2) [expr {$row(1) + $row_pitch + $bias_gap}]
set row(3) [expr {$row(2) + $row_pitch}]
set height [expr {$row(3) + $integrator_lift + [height_of csi_integrator] + 7.0}]
set bias_y [expr {$row(1) + $integrator_lift + [height_of csi_integrator] + 0.9}]

# a driver that clears the channel sits level with its integrator, a taller one on the row's foot
set driver_h [height_of csi_nonoverlap]
if {$driver_h > $row_pitch - 2.0} { error "csi_nonoverlap is $driver_h um tall, over the row" }
set driver_lift [expr {$driver_h <= $row_pitch - $integrator_lift - 1.0 ? $integrator_lift : 0.4}]

# the sequencer's turning tracks need room under it when its phases leave by the bottom
set below 0
foreach k {0 1 2 3} {
    foreach phase $phases { if {[side_of csi_sequencer $phase$k] eq "bottom"} { incr below } }
}
set sequencer_y [expr {$ring_inner + 1.6 + 0.8 * $below}]

load bacsint -force
lassign $bbox(csi_sequencer) sx1 sy1
place csi_sequencer sequencer [expr {$sequencer_x - $sx1}] [expr {$sequencer_y - $sy1}]
lassign $bbox(csi_bias) bx1 by1
place csi_bias bias [expr {$integrator_left - $bx1}] [expr {$bias_y - $by1}]
lassign $bbox(csi_nonoverlap) dx1 dy1
lassign $bbox(csi_integrator) ix1 iy1
foreach k {0 1 2 3} {
    place csi_nonoverlap driver$k [expr {$driver_x - $dx1}] [expr {$row($k) + $driver_lift - $dy1}]
    place csi_integrator integrator$k [expr {$integrator_left - $ix1}] [expr {$row($k) + $integrator_lift - $iy1}]
}
if {[lindex $bbox(csi_sequencer) 3] - $sy1 + $sequencer_y + 0.8 * (16 - $below) + 2.0 > $bias_y} {
    error "the sequencer reaches the bias strip"
}

# supply ring, vdd outside on the edge, vss inside; sides on metal4, top and bottom on metal5.
# The ring and the straps that reach the edge are the power pins, each piece listed in power.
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
set ring_y(vdd) 1.0
set ring_y(vss) 4.6
set ring_x(vdd) 1.0
set ring_x(vss) 4.6

# the drivers and the bias draw from two metal4 columns that run from edge to edge, fed by
# the ring's top and bottom
foreach net {vdd vss} {
    set x $supply_x($net)
    power_wire $net driver_${net}_column metal4 $x 0.0 $x $height 2.0
    foreach y [list $ring_y($net) [expr {$height - $ring_y($net)}]] { via via4 $x $y 1.6 }
}

# a leaf's supply rail on metal1 or metal2 at its left edge, run to its column and lifted
proc feed {name net layer x y} {
    set column $::supply_x($net)
    wire ${name}_rail $layer $column $y [expr {$x + 0.5}] $y 0.8
    if {$layer eq "metal1"} { via via1 $column $y }
    via via2 $column $y
    via via3 $column $y
    rect metal3 [expr {$column - 0.3}] [expr {$y - 0.3}] [expr {$column + 0.3}] [expr {$y + 0.3}]
}
foreach k {0 1 2 3} {
    foreach net {vdd vss} layer {metal2 metal1} {
        lassign [at driver$k csi_nonoverlap $net] px py
        feed driver${k}_$net $net $layer $driver_x $py
    }
}
foreach net {vdd vss} {
    lassign [at bias csi_bias $net] px py
    feed bias_$net $net metal1 $integrator_left $py
}

# the sequencer's metal5 stripes run out to the ring
foreach net {vdd vss} {
    lassign [at sequencer csi_sequencer $net] px py
    wire sequencer_${net}_strap metal5 $ring_x($net) $py $px $py 1.6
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

# vin and vout as straight metal4 buses past the four integrators to the top edge. vin is 6 um
# wide, so that its resistance from the pin differs by under 4 ohm between the integrators
# (0.02 % of Ri); it leaves its label's end of the track to clear the vss strap
set bus_offset(vin) 13.4
set bus_offset(vout) 0.0
set bus_width(vin) 6.0
set bus_width(vout) 0.4
foreach net {vin vout} {
    lassign [at integrator0 csi_integrator $net] px py
    set x [expr {$px + $bus_offset($net)}]
    wire ${net}_bus metal4 $x [expr {$py - 0.2}] $x $height $bus_width($net)
    foreach k {0 1 2 3} {
        lassign [at integrator$k csi_integrator $net] px py
        tap ${net}_tap$k via3 $x $py
    }
    set edge($net) [list $x $height metal4 $bus_width($net)]
    lappend wires [format "%-28s %-7s %9.3f %9.3f %9.3f %9.3f %5.2f" ${net}_pin metal4 $x $height $x $height $bus_width($net)]
}

# vin's resistance from its pin to each integrator's tap, from the bus alone, since each tap
# is one via3 cut and the rest lies inside the integrator
set vin_ohm {}
foreach k {0 1 2 3} {
    lassign [at integrator$k csi_integrator vin] px py
    lappend vin_ohm [expr {$metal4_sheet * ($height - $py) / $bus_width(vin)}]
}
set spread [expr {[tcl::mathfunc::max {*}$vin_ohm] - [tcl::mathfunc::min {*}$vin_ohm]}]
puts [format "vin bus %.1f um wide, %s ohm from the pin to integrators 0 to 3, worst difference %.2f ohm" \
    $bus_width(vin) [join [lmap r $vin_ohm {format %.2f $r}] " "] $spread]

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

# driver outputs to their tracks through metal2 columns in the gap; an output level with the
# channel would cross the tracks that start left of its column
set channel_top [expr {$track_base + 0.8 * [llength $channel_nets]}]
foreach k {0 1 2 3} {
    set j 0
    foreach net $switches {
        lassign [at driver$k csi_nonoverlap $net] px py
        if {$py < $row($k) + $channel_top + 0.4} { error "driver$k $net leaves at $py um, inside the channel" }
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

# trim tracks run out to the right edge
foreach k {0 1 2 3} {
    foreach bit {0 1 2} {
        lassign $track($k,trim$bit) track_y track_end
        wire trim${k}_${bit}_track metal3 $track_end $track_y $width $track_y
        set edge(trim${k}_$bit) [list $width $track_y metal3 0.4]
    }
}

# bias outputs to each integrator's ibias track through a pair of metal2 columns in the gap.
# The longest wire runs straight, and each other one folds away from its track and back by as
# much as makes it exactly as long.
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
proc ib_straight {k} {
    lassign [at bias csi_bias ib$k] px py
    lassign $::track($k,ibias) track_y track_end
    set column [expr {$::ib_x + 1.6 * $k}]
    return [expr {abs($track_y - $py) + ($px + 0.2 - $column) + ($track_end - $column - 0.8) + 0.8}]
}
set longest 0.0
foreach k {0 1 2 3} { set longest [expr {max($longest, [ib_straight $k])}] }
foreach k {0 1 2 3} {
    lassign [at bias csi_bias ib$k] px py
    lassign $track($k,ibias) track_y track_end
    set column [expr {$ib_x + 1.6 * $k}]
    set return [expr {$column + 0.8}]
    set fold [expr {($longest - [ib_straight $k]) / 2.0}]
    set turn_y [expr {$track_y < $py ? $py + $fold : $py - $fold}]
    wire ib${k}_out metal3 $column $py [expr {$px + 0.2}] $py
    via via2 $column $py
    wire ib${k}_column metal2 $column $py $column $turn_y 0.28
    wire ib${k}_turn metal2 $column $turn_y $return $turn_y 0.28
    foreach x [list $column $return] {
        rect metal2 [expr {$x - 0.14}] [expr {$turn_y - 0.14}] [expr {$x + 0.14}] [expr {$turn_y + 0.14}]
    }
    wire ib${k}_return metal2 $return $turn_y $return $track_y 0.28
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

# phases: out of the sequencer's edge, as narrow as its pin inside the block, to a turning track, along it to a column of its own in the
# phase channel, and along the column to the driver's input
set i 0
set turns(top) 0
set turns(bottom) 0
lassign $bbox(csi_sequencer) sx1 sy1 sx2 sy2
set sequencer_top [expr {$sequencer_y + $sy2 - $sy1}]
foreach k {0 1 2 3} {
    foreach phase $phases {
        lassign [at sequencer csi_sequencer $phase$k] sx sy
        lassign [at driver$k csi_nonoverlap $phase] px py
        set column [expr {$channel_x + 0.8 * $i}]
        switch [side_of csi_sequencer $phase$k] {
            top - bottom {
                # turning tracks stack away from the block, one a phase
                set side [side_of csi_sequencer $phase$k]
                set edge_y [expr {$side eq "top" ? $sequencer_top : $sequencer_y}]
                set away [expr {$side eq "top" ? 1.0 : -1.0}]
                set turn_y [expr {$edge_y + $away * (1.0 + 0.8 * $turns($side))}]
                incr turns($side)
                wire ${phase}${k}_pin metal2 $sx $sy $sx $edge_y 0.14
                wire ${phase}${k}_out metal2 $sx $edge_y $sx $turn_y 0.28
                via via2 $sx $turn_y
                wire ${phase}${k}_turn metal3 $sx $turn_y $column $turn_y
            }
            right {
                set turn_y $sy
                wire ${phase}${k}_turn metal3 [expr {$sx - 0.2}] $sy $column $sy
            }
            default { error "the sequencer's $phase$k faces away from the drivers" }
        }
        via via2 $column $turn_y
        wire ${phase}${k}_column metal2 $column $turn_y $column $py 0.28
        via via2 $column $py
        wire ${phase}${k}_in metal3 $column $py [expr {$px + 0.2}] $py
        set inner($phase$k) [list $column [expr {($turn_y + $py) / 2.0}] metal2]
        incr i
    }
}

# sequencer inputs straight out to the nearest edge
foreach net {clk rst_n comp_en} {
    lassign [at sequencer csi_sequencer $net] sx sy
    switch [side_of csi_sequencer $net] {
        left {
            wire ${net}_in metal3 0.0 $sy $sx $sy
            set edge($net) [list 0.0 $sy metal3 0.4]
        }
        bottom {
            wire ${net}_in metal2 $sx 0.0 $sx $sy 0.28
            set edge($net) [list $sx 0.0 metal2 0.28]
        }
        default { error "the sequencer's $net faces no edge" }
    }
}

set file [open bacsint_wires.txt w]
puts $file [join $wires \n]
close $file

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "bacsint %.2f x %.2f um, %.4f mm2" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]] \
    [expr {($x2 - $x1) * ($y2 - $y1) * 1e-6}]]

# pins, labels and the abstract
source [file join [file dirname [info script]] bacsint_pins.tcl]
quit -noprompt
