# ports in the schematic's order, then the phase nets that benches probe
load bacsint
set index 0
foreach net {vin vref vout iref clk rst_n comp_en trim0_0 trim0_1 trim0_2 trim1_0 trim1_1 trim1_2 trim2_0 trim2_1 trim2_2 trim3_0 trim3_1 trim3_2} {
    lassign $edge($net) x y layer
    set x [expr {min(max($x, 0.2), $width - 0.2)}]
    set y [expr {min(max($y, 0.2), $height - 0.2)}]
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net center $layer
    port make [incr index]
}
foreach net {vdd vss} {
    foreach shape $power {
        lassign $shape name layer x1 y1 x2 y2
        if {$name ne $net} continue
        box values [internal $x1] [internal $y1] [internal [expr {$x1 + 0.2}]] [internal [expr {$y1 + 0.2}]]
        label $net center $layer
        port make [incr index]
        break
    }
}
foreach net {ph_r0 ph_r1 ph_r2 ph_r3} {
    lassign $inner($net) x y layer
    box values [internal [expr {$x - 0.1}]] [internal [expr {$y - 0.1}]] [internal [expr {$x + 0.1}]] [internal [expr {$y + 0.1}]]
    label $net center $layer
}

gds write bacsint.gds
# masterslice layers stay out of the abstract, so that the vdd and vss pins hold metal only
lef write bacsint.lef -toplayer -nomaster
