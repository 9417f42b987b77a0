# DRAWING PRIMITIVES
# Coordinates are in microns.

proc rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# The same with every corner snapped to the kit's 5 nm grid, for computed coordinates.
proc on_grid {value} {
    return [format %.3f [expr {round($value * 200) / 200.0}]]
}

proc wire {layer x1 y1 x2 y2} {
    rect $layer [on_grid $x1] [on_grid $y1] [on_grid $x2] [on_grid $y2]
}

proc pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    label $name FreeSans 0.4 0 0 0 c $layer
    port make
}

# One kit device from Magic's own generator, its lower left corner at (x, y).
proc device {generator instance x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator $instance {*}$args
    select cell $instance
    move to ${x}um ${y}um
    select clear
}

# Bounding box of an instance in microns: x1 y1 x2 y2.
proc bounds {instance} {
    select cell $instance
    set scale [expr {[cif scale out] * 1.0}]
    set result {}
    foreach value [box values] { lappend result [expr {$value * $scale}] }
    select clear
    return $result
}

# WRITING
# A leaf writes the device cells that it generated too. A cell made of drawn
# cells writes only itself, so the cells it placed stay as their scripts drew them.
proc finish {cell {children all}} {
    select top cell
    cd build/layout
    if {$children eq "all"} { writeall force }
    save $cell
    quit -noprompt
}
