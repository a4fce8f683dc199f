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
    if {$k == 2} {
        set bias_y $y
        set y [expr {$y + [lindex $bbox(csi_bias) 3] + 10.0}]
    }
    set row($k) $y
    set y [expr {$y + $row_pitch}]
}
set top_row_end [expr {$row(3) + $integrator_lift + [lindex $bbox(csi_integrator) 3]}]
set width [expr {$integrator_x + [lindex $bbox(csi_integrator) 2] + 8.0}]
set height [expr {$top_row_end + 8.0}]

place csi_sequencer sequencer $sequencer_x $sequencer_y
place csi_bias bias $driver_x [expr {$bias_y + 2.0}]
foreach k {0 1 2 3} {
    place csi_nonoverlap driver$k $driver_x [expr {$row($k) - [lindex $bbox(csi_nonoverlap) 1]}]
    place csi_integrator integrator$k $integrator_x [expr {$row($k) + $integrator_lift}]
}

# supply ring, vdd outside on the edge, vss inside; sides on metal4, top and bottom on metal5
proc ring {net offset} {
    set a [expr {$offset + 1.0}]
    set w $::width
    set h $::height
    wire ${net}_ring_left metal4 $a $offset $a [expr {$h - $offset}] 2.0
    wire ${net}_ring_right metal4 [expr {$w - $a}] $offset [expr {$w - $a}] [expr {$h - $offset}] 2.0
    wire ${net}_ring_bottom metal5 $offset $a [expr {$w - $offset}] $a 2.0
    wire ${net}_ring_top metal5 $offset [expr {$h - $a}] [expr {$w - $offset}] [expr {$h - $a}] 2.0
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
strap bias_vdd vdd metal1 $driver_x $py [expr {$bias_y - 5.2}] 68.1
lassign [at bias csi_bias vss] px py
strap bias_vss vss metal1 $driver_x $py [expr {$bias_y - 2.0}] 66.6

# the sequencer's metal5 stripes run out to the ring
foreach net {vdd vss} {
    lassign [at sequencer csi_sequencer $net] px py
    wire sequencer_${net}_strap metal5 $ring_x($net) $py [expr {$sequencer_x + 6.0}] $py 1.6
    via via4 $ring_x($net) $py 1.6
}

# the integrators' supplies as straight metal4 straps from the ring's bottom to its top
foreach net {vdd vss} {
    lassign [at integrator0 csi_integrator $net] px py
    set a [expr {$net eq "vdd" ? 1.0 : 4.6}]
    wire integrator_${net}_strap metal4 $px $a $px [expr {$height - $a}]
    via via4 $px $a 1.6
    via via4 $px [expr {$height - $a}] 1.6
    foreach k {0 1 2 3} {
        lassign [at integrator$k csi_integrator $net] px py
        via via3 $px $py
    }
}

# vin, vout and vref as straight metal4 buses past the four integrators to the top edge;
# vref has a track of its own, since no switch current flows in it
foreach net {vin vout vref} {
    lassign [at integrator0 csi_integrator $net] px py
    wire ${net}_bus metal4 $px $py $px $height
    foreach k {0 1 2 3} {
        lassign [at integrator$k csi_integrator $net] px py
        via via3 $px $py
    }
    set edge($net) [list $px [expr {$height - 0.2}] metal4]
}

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
        set edge(trim${k}_$bit) [list 0.2 $track_y metal3]
    }
}

# bias outputs to each integrator's ibias track through metal2 columns
foreach k {0 1 2 3} {
    lassign [at bias csi_bias ib$k] px py
    set column [expr {62.0 + 1.0 * $k}]
    lassign $track($k,ibias) track_y track_end
    wire ib${k}_out metal3 $column $py [expr {$px + 0.2}] $py
    via via2 $column $py
    wire ib${k}_column metal2 $column $py $column $track_y 0.28
    via via2 $column $track_y
    wire ib${k}_track metal3 $column $track_y $track_end $track_y
}
lassign [at bias csi_bias iref] px py
wire iref_in metal3 0.0 $py [expr {$px + 0.2}] $py
set edge(iref) [list 0.2 $py metal3]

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
    set edge($net) [list $sx 0.2 metal2]
}

# vss reaches the bottom edge by a metal4 tab under the vdd ring
wire vss_tab metal4 30.0 0.0 30.0 4.6 1.6
via via4 30.0 4.6 1.6
set edge(vss) [list 30.0 0.2 metal4]
set edge(vdd) [list 1.0 [expr {$height / 2.0}] metal4]

# ports in the schematic's order, then the phase nets that benches probe
load bacsint
set index 0
foreach net {vin vref vout iref clk rst_n comp_en trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2 vdd vss} {
    lassign $edge($net) x y layer
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net center $layer
    port make [incr index]
}
foreach net {ph_r0 ph_r1 ph_r2 ph_r3} {
    lassign $inner($net) x y layer
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net center $layer
}

set file [open bacsint_wires.txt w]
puts $file [join $wires \n]
close $file

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "bacsint %.2f x %.2f um" [um [expr {$x2 - $x1}]] [um [expr {$y2 - $y1}]]]
gds write bacsint.gds
lef write bacsint.lef -toplayer
quit -noprompt
