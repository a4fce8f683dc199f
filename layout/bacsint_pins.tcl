# ports in the schematic's order, with their LEF direction and use
set ports {
    vin input analog     vref input analog    vout output analog   iref input analog
    clk input clock      rst_n input signal   comp_en input signal
    trim0_0 input signal trim0_1 input signal trim0_2 input signal
    trim1_0 input signal trim1_1 input signal trim1_2 input signal
    trim2_0 input signal trim2_1 input signal trim2_2 input signal
    trim3_0 input signal trim3_1 input signal trim3_2 input signal
    vdd inout power      vss inout ground
}
set stub_depth 1.0

# minimum widths of the routing layers, from the kit's technology LEF
proc minimum_widths {path} {
    set widths [dict create]
    set layer ""
    set file [open $path]
    foreach line [split [read $file] \n] {
        if {[regexp {^\s*LAYER\s+(\S+)\s*$} $line -> name]} {
            set layer $name
        } elseif {[regexp {^\s*END\s+(\S+)} $line -> name] && $name eq $layer} {
            set layer ""
        } elseif {$layer ne "" && ![dict exists $widths $layer] && [regexp {^\s*WIDTH\s+([0-9.]+)\s*;} $line -> value]} {
            dict set widths $layer $value
        }
    }
    close $file
    return $widths
}
set kit_widths [minimum_widths $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/techlef/sky130_fd_sc_hd__nom.tlef]
foreach {magic_layer lef_layer} {li li1 locali li1 metal1 met1 metal2 met2 metal3 met3 metal4 met4 metal5 met5} {
    set minimum_width($magic_layer) [dict get $kit_widths $lef_layer]
}

# a signal pin is a stub of its wire, stub_depth into the macro from the boundary
proc stub {net} {
    lassign $::edge($net) x y layer wire_width
    set half [expr {max($wire_width, $::minimum_width($layer)) / 2.0}]
    set depth $::stub_depth
    if {abs($x) < 1e-6} {
        return [list $layer 0.0 [expr {$y - $half}] $depth [expr {$y + $half}]]
    } elseif {abs($x - $::width) < 1e-6} {
        return [list $layer [expr {$::width - $depth}] [expr {$y - $half}] $::width [expr {$y + $half}]]
    } elseif {abs($y) < 1e-6} {
        return [list $layer [expr {$x - $half}] 0.0 [expr {$x + $half}] $depth]
    } elseif {abs($y - $::height) < 1e-6} {
        return [list $layer [expr {$x - $half}] [expr {$::height - $depth}] [expr {$x + $half}] $::height]
    }
    error "$net meets no boundary at $x $y"
}

# every pin shape as net, index, class, use, layer and rectangle; vdd and vss are the
# ring and straps listed in power
load bacsint
set shapes {}
set index 0
foreach {net class use} $ports {
    incr index
    if {$use eq "power" || $use eq "ground"} {
        set found 0
        foreach piece $power {
            lassign $piece name layer x1 y1 x2 y2
            if {$name ne $net} continue
            set shape [list $net $index $class $use $layer $x1 $y1 $x2 $y2]
            if {$shape ni $shapes} { lappend shapes $shape }
            set found 1
        }
        if {!$found} { error "power lists no shape of $net" }
    } else {
        set shape [concat [list $net $index $class $use] [stub $net]]
        lassign $shape - - - - layer x1 y1 x2 y2
        box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
        paint $layer
        lappend shapes $shape
    }
}

# port takes the one label lying wholly inside the box, so labels go on largest first,
# which keeps every earlier label out of the box of a later one
set ordered {}
foreach shape $shapes {
    lassign $shape - - - - - x1 y1 x2 y2
    lappend ordered [list [expr {($x2 - $x1) * ($y2 - $y1)}] $shape]
}
foreach entry [lsort -real -decreasing -index 0 $ordered] {
    lassign [lindex $entry 1] net index class use layer x1 y1 x2 y2
    box values [internal $x1] [internal $y1] [internal $x2] [internal $y2]
    label $net center $layer
    port make $index
    if {[port index] != $index} { error "label $net at $x1 $y1 did not become port $index" }
    port class $class
    port use $use
}

foreach net {ph_r0 ph_r1 ph_r2 ph_r3} {
    lassign $inner($net) x y layer
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net center $layer
}

gds write bacsint.gds

# Magic's -hide obstructs a layer only over the bounding box of its shapes, widened to
# OBS_BBOX only where the layer is drawn in the cell itself, not in its leaves. The
# abstract is therefore written from a flattened copy, with the boundary as OBS_BBOX
# (in database units).
box values 0 0 [internal $width] [internal $height]
units internal
set boundary [box values]
units microns
cellname rename bacsint bacsint_cells
flatten -dotoplabels bacsint
load bacsint
property OBS_BBOX $boundary

# masterslice layers stay out of the abstract
select top cell
lef write bacsint.lef -hide -pinonly -nomaster
