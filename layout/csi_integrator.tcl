source ../../layout/csi_opamp.tcl

drc off
units internal
snap internal

proc internal {um} { return [expr {round($um * 200)}] }

proc rect {layer x1 y1 x2 y2} {
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    paint $layer
}

proc via {type x y} { rect $type [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}] }

# place a generated device with its origin at x y; the offsets used below are the generators' own geometry
proc device {name generator x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [expr {[internal $x] - ($x2 - $x1) / 2}] [expr {[internal $y] - ($y2 - $y1) / 2}]
    select clear
}

proc pin {channel net x y layer} { lappend ::pins($channel,$net) [list $x $y $layer] }

load csi_integrator -force
array set pins {}

set row 0.0
set transistor_pitch 4.0

# rails under the device row
set vss_rail [list [expr {$row - 1.2}] [expr {$row - 0.4}]]
set vdd_rail [list [expr {$row - 2.4}] [expr {$row - 1.6}]]

# op-amp cell, whose drawing changes the units, so they are set again after it
draw_csi_opamp
load csi_integrator
units internal
snap internal
lassign $csi_opamp_size opamp_w opamp_h
set opamp_nets {inp vref inm x out out ibias ibias vdd vdd vss vss}

# integrating capacitor, two mim units
set x 0.0
foreach name {XC1 XC2} {
    set cx [expr {$x + 12.2}]
    set cy [expr {$row + 0.5 + 11.305}]
    device $name sky130_fd_pr__cap_mim_m3_1 $cx $cy w 22.21 l 22.21
    pin high a $cx [expr {$cy + 10.5}] metal4
    pin high b [expr {$cx + 11.775}] [expr {$cy + 11.0}] metal4
    set x [expr {$x + 26.0}]
}
set top [expr {$row + 23.5}]

# resistor row, r5 centred among the r6 units, end dummies tied to vss
set resistors {
    XRD0 vss vss 43.81
    XRT2 vin rt2 43.81
    XRT0 rt1 rt0 10.23
    XR6A out r6a 20.47
    XR6B r6a r6b 20.47
    XR5 x r5 20.47
    XR6C r6b r6c 20.47
    XR6D r6c r6 20.47
    XRT1 rt2 rt1 21.42
    XRI rt0 ri 48.47
    XRD1 vss vss 48.47
}
set x [expr {$x + 2.0}]
foreach {name lower upper length} $resistors {
    set cx [expr {$x + 1.48}]
    set cy [expr {$row + 0.5 + $length / 2.0 + 2.73}]
    device $name sky130_fd_pr__res_high_po_1p41 $cx $cy l $length viagb 100
    via via1 [expr {$cx - 0.4}] [expr {$cy - $length / 2.0 - 1.2}]
    via via1 [expr {$cx + 0.4}] [expr {$cy + $length / 2.0 + 1.2}]
    pin high $lower [expr {$cx - 0.4}] [expr {$cy - $length / 2.0 - 1.2}] metal2
    pin high $upper [expr {$cx + 0.4}] [expr {$cy + $length / 2.0 + 1.2}] metal2
    rect metal1 [expr {$cx - 0.2}] [lindex $vss_rail 0] [expr {$cx + 0.2}] [expr {$cy - $length / 2.0 - 2.645}]
    set top [expr {max($top, $cy + $length / 2.0 + 2.8)}]
    set x [expr {$x + 3.1}]
}

# switches and trim, a pfet's body on vdd and an nfet's on vss
set transistors {
    XMI2P pfet_01v8 1 0.15 trim2_b trim2 vdd
    XMI2N nfet_01v8 0.5 0.15 trim2_b trim2 vss
    XMT2 nfet_01v8 8 0.15 vin trim2_b rt2
    XMI1P pfet_01v8 1 0.15 trim1_b trim1 vdd
    XMI1N nfet_01v8 0.5 0.15 trim1_b trim1 vss
    XMT1 nfet_01v8 8 0.15 rt2 trim1_b rt1
    XMI0P pfet_01v8 1 0.15 trim0_b trim0 vdd
    XMI0N nfet_01v8 0.5 0.15 trim0_b trim0 vss
    XMT0 nfet_01v8 8 0.15 rt1 trim0_b rt0
    XMS1N nfet_01v8 4 0.15 ri s1 x
    XMS1DN nfet_01v8 2 0.15 x s1_b x
    XMS1DP pfet_01v8_lvt 2 0.35 x s1 x
    XMS1P pfet_01v8_lvt 4 0.35 ri s1_b x
    XMS2N nfet_01v8 4 0.15 b s23 out
    XMS2P pfet_01v8_lvt 8 0.35 b s23_b out
    XMS3N nfet_01v8 4 0.15 a s23 x
    XMS3P pfet_01v8_lvt 4 0.35 a s23_b x
    XMS4N nfet_01v8 4 0.15 out s4 vout
    XMS4P pfet_01v8_lvt 8 0.35 out s4_b vout
    XMS5N nfet_01v8 4 0.15 r5 s58 vref
    XMS5P pfet_01v8_lvt 4 0.35 r5 s58_b vref
    XMS6N nfet_01v8 1 0.15 r6 s58 x
    XMS6DN nfet_01v8 0.5 0.15 x s58_b x
    XMS6DP pfet_01v8_lvt 0.5 0.35 x s58 x
    XMS6P pfet_01v8_lvt 1 0.35 r6 s58_b x
    XMS7N nfet_01v8 4 0.15 a s58 out
    XMS7P pfet_01v8_lvt 8 0.35 a s58_b out
    XMS8N nfet_01v8 2 0.15 b s58 vref
    XMS8P pfet_01v8_lvt 2 0.35 b s58_b vref
    XMS9N nfet_01v8 2 0.15 a s9 b
    XMS9P pfet_01v8_lvt 2 0.35 a s9_b b
}
set joints [expr {$x + 1.5}]
set high_nets {}
set low_nets {vdd vss}
foreach key [array names pins high,*] { lappend high_nets [lindex [split $key ,] 1] }
foreach {name model w l drain gate source} $transistors { lappend low_nets $drain $gate $source }
foreach {name spec} $csi_opamp_pins {
    set net [dict get $opamp_nets $name]
    if {[lindex $spec 0] < 1.0} { lappend low_nets $net } elseif {$net ne "vss"} { lappend high_nets $net }
}
set shared {}
foreach net [lsort -unique $low_nets] {
    if {$net in $high_nets} { lappend shared $net }
}
set x [expr {$joints + 0.8 * [llength $shared] + 1.5}]
set first_transistor $x
set low_top $row
foreach {name model w l drain gate source} $transistors {
    set cx [expr {$x + $transistor_pitch / 2.0}]
    set cy [expr {$row + $w / 2.0 + 1.4}]
    device $name sky130_fd_pr__$model $cx $cy w $w l $l nf 1 viagb 100
    set strip [expr {$l / 2.0 + 0.145}]

    # drain left, source right, gate over the top; the unused lower gate pad is widened for its area
    rect metal1 [expr {$cx - 1.6}] [expr {$cy - 0.13}] [expr {$cx - $strip}] [expr {$cy + 0.13}]
    rect metal1 [expr {$cx + $strip}] [expr {$cy - 0.13}] [expr {$cx + 1.6}] [expr {$cy + 0.13}]
    rect metal1 [expr {$cx - 0.145}] [expr {$cy + $w / 2.0 + 0.25}] [expr {$cx + 0.145}] [expr {$cy + $w / 2.0 + 1.5}]
    rect metal1 [expr {$cx - 0.25}] [expr {$cy - $w / 2.0 - 0.39}] [expr {$cx + 0.25}] [expr {$cy - $w / 2.0 - 0.205}]
    via via1 [expr {$cx - 1.6}] $cy
    via via1 [expr {$cx + 1.6}] $cy
    via via1 $cx [expr {$cy + $w / 2.0 + 1.35}]
    pin low $drain [expr {$cx - 1.6}] $cy metal2
    pin low $source [expr {$cx + 1.6}] $cy metal2
    pin low $gate $cx [expr {$cy + $w / 2.0 + 1.35}] metal2

    # guard ring to its rail
    set ring [expr {$cy - $w / 2.0 - 0.78}]
    if {[string match pfet* $model]} {
        rect metal1 [expr {$cx - 0.2}] [expr {$row - 0.2}] [expr {$cx + 0.2}] $ring
        via via1 $cx $row
        rect metal2 [expr {$cx - 0.2}] [lindex $vdd_rail 0] [expr {$cx + 0.2}] $row
    } else {
        rect metal1 [expr {$cx - 0.2}] [lindex $vss_rail 0] [expr {$cx + 0.2}] $ring
    }
    set low_top [expr {max($low_top, $cy + $w / 2.0 + 1.6)}]
    set x [expr {$x + $transistor_pitch}]
}

# rails, joined to the low channel after the switches
set end [expr {$x + 1.0}]
rect metal2 $first_transistor [lindex $vdd_rail 0] [expr {$end + 1.4}] [lindex $vdd_rail 1]
via via1 $end [expr {$row - 0.8}]
pin low vss $end [expr {$row - 0.8}] metal2
pin low vdd [expr {$end + 1.2}] [expr {$row - 2.0}] metal2

# op-amp at the end of the row, its input pins facing the switches
set left {}
foreach {name spec} $csi_opamp_pins {
    if {[lindex $spec 0] < 1.0} { lappend left $name }
}
set opamp_x [expr {$end + 3.5 + 0.8 * [llength $left]}]
box values [internal $opamp_x] [internal $row] [internal $opamp_x] [internal $row]
getcell csi_opamp
identify XOP
select clear
rect metal1 -1.0 [lindex $vss_rail 0] [expr {$opamp_x + $opamp_w}] [lindex $vss_rail 1]
foreach {name spec} $csi_opamp_pins {
    lassign $spec x y layer
    set x [expr {$x + $opamp_x}]
    set y [expr {$y + $row}]
    set net [dict get $opamp_nets $name]
    if {$net eq "vss"} {
        # the op-amp's vss rail drops straight onto the row's rail
        rect $layer [expr {$x - 0.2}] [lindex $vss_rail 0] [expr {$x + 0.2}] $y
        continue
    }
    if {$layer eq "metal1"} { via via1 $x $y }
    if {$name ni $left} {
        pin high $net $x $y metal2
    } else {
        # held at the outermost column until the columns are ordered
        pin low $net [expr {$opamp_x - 0.7 - 0.8 * [llength $left]}] $y edge
    }
}

# two channels of metal3 tracks, high over the whole row, low over the switches
# x runs between the vss and vref tracks, away from the switch controls
proc assign_tracks {channel base} {
    set spans {}
    foreach key [array names ::pins $channel,*] {
        set xs {}
        foreach p $::pins($key) { lappend xs [lindex $p 0] }
        lappend spans [list [lindex [split $key ,] 1] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    }
    set shielded {vss x vref}
    set track_end [lrepeat [llength $shielded] 1e9]
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net xmin xmax
        set k [lsearch $shielded $net]
        if {$k < 0} {
            set k [llength $shielded]
            while {$k < [llength $track_end] && [lindex $track_end $k] > $xmin - 2.0} { incr k }
            if {$k == [llength $track_end]} { lappend track_end $xmax } else { lset track_end $k $xmax }
        }
        set ::track($channel,$net) [list $xmin [expr {$base + 0.8 * $k}]]
    }
}

proc draw_channel {channel} {
    foreach key [array names ::pins $channel,*] {
        set y [lindex $::track($key) 1]
        set xs {}
        foreach p $::pins($key) { lappend xs [lindex $p 0] }
        set xmin [tcl::mathfunc::min {*}$xs]
        set ::track($key) [list $xmin $y]
        rect metal3 [expr {$xmin - 1.2}] [expr {$y - 0.2}] [expr {[tcl::mathfunc::max {*}$xs] + 0.2}] [expr {$y + 0.2}]
        foreach p $::pins($key) {
            lassign $p px py layer
            if {$layer ne "joint"} {
                rect $layer [expr {$px - 0.2}] [expr {min($py, $y) - 0.2}] [expr {$px + 0.2}] [expr {max($py, $y) + 0.2}]
            }
            if {$layer eq "metal4"} { via via3 $px $y } else { via via2 $px $y }
        }
    }
}

# nets in both channels join through metal2 columns between the resistors and the switches
set k 0
foreach net $shared {
    pin low $net [expr {$joints + 0.8 * $k}] 0 joint
    incr k
}
assign_tracks low [expr {$low_top + 2.0}]

# the op-amp's edge pins reach their tracks through columns beside it; a column goes
# innermost only when no pin further out lies within its height, so no two cross
set column [expr {$opamp_x - 1.5}]
while {[llength $left]} {
    foreach name $left {
        set net [dict get $opamp_nets $name]
        set y [expr {[lindex [dict get $csi_opamp_pins $name] 1] + $row}]
        set t [lindex $track(low,$net) 1]
        set clear 1
        foreach other $left {
            set other_y [expr {[lindex [dict get $csi_opamp_pins $other] 1] + $row}]
            if {$other ne $name && $other_y > min($y, $t) - 1.0 && $other_y < max($y, $t) + 1.0} { set clear 0 }
        }
        if {$clear} break
    }
    if {!$clear} { error "op-amp edge pins cross on their way to the channel" }
    rect metal2 $column [expr {$y - 0.2}] [expr {$opamp_x + 0.5}] [expr {$y + 0.2}]
    set index [lsearch -index 2 $pins(low,$net) edge]
    lset pins(low,$net) $index [list $column $y metal2]
    set left [lsearch -all -inline -not -exact $left $name]
    set column [expr {$column - 0.8}]
}
draw_channel low

set k 0
foreach net $shared {
    pin high $net [expr {$joints + 0.8 * $k}] [lindex $track(low,$net) 1] metal2
    incr k
}
assign_tracks high [expr {max($top, $row + $opamp_h) + 2.0}]
draw_channel high

# ports in the schematic's order, and the nets that benches probe
set index 0
foreach net {vin vref vout ibias s1 s1_b s23 s23_b s4 s4_b s58 s58_b s9 s9_b trim0 trim1 trim2 vdd vss x out a b} {
    if {[info exists track(high,$net)]} { set channel high } else { set channel low }
    lassign $track($channel,$net) label_x label_y
    set label_x [expr {$label_x - 0.8}]
    box values [internal [expr {$label_x - 0.2}]] [internal [expr {$label_y - 0.2}]] \
        [internal [expr {$label_x + 0.2}]] [internal [expr {$label_y + 0.2}]]
    label $net center metal3
    if {[incr index] <= 19} { port make $index }
}

select top cell
lassign [box values] x1 y1 x2 y2
puts [format "csi_integrator %.2f x %.2f um" [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
gds write csi_integrator.gds
quit -noprompt
