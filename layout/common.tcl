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

# VIAS AND WIRES
proc via1 {x y} {
    wire metal1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire metal2 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    wire via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    wire metal2 [expr {$x - 0.14}] [expr {$y - 0.185}] [expr {$x + 0.14}] [expr {$y + 0.185}]
    wire metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    wire via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    wire metal3 [expr {$x - 0.16}] [expr {$y - 0.19}] [expr {$x + 0.16}] [expr {$y + 0.19}]
    wire metal4 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    wire via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# li to metal1 on a guard ring side
proc mcon {x y} {
    wire metal1 [expr {$x - 0.115}] [expr {$y - 0.145}] [expr {$x + 0.115}] [expr {$y + 0.145}]
    wire mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

# Wires of a given width between two points on one axis
proc hwire {layer x1 x2 y {half 0.2}} {
    if {$x1 > $x2} { lassign [list $x2 $x1] x1 x2 }
    wire $layer [expr {$x1 - $half}] [expr {$y - $half}] [expr {$x2 + $half}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {half 0.15}} {
    if {$y1 > $y2} { lassign [list $y2 $y1] y1 y2 }
    wire $layer [expr {$x - $half}] [expr {$y1 - $half}] [expr {$x + $half}] [expr {$y2 + $half}]
}

# DEVICE GEOMETRY
# The generator centres every transistor in its guard ring. Gate pads sit 0.775 um
# inside the top and bottom of the bounding box, guard ring centres 0.265 um inside.
proc pitch {size} {
    set nf [dict get $size nf]
    set l [dict get $size l]
    expr {($nf > 1 && $l < 0.19 ? 0.19 : $l) + 0.29}
}

proc mos_width {size} { expr {[dict get $size nf] * [pitch $size] + 1.67} }
proc res_width {size} { expr {([dict get $size w] + 0.48) * ([dict get $size nx] - 1) + [dict get $size w] + 1.66} }

# A transistor of type nfet, pfet, nfet_lvt or pfet_lvt.
proc mos {type inst x y size} {
    global geo
    lassign [split $type _] polarity flavor
    set generator sky130_fd_pr__${polarity}_01v8[expr {$flavor eq "" ? "" : "_$flavor"}]
    device $generator $inst $x $y {*}$size
    lassign [bounds $inst] x1 y1 x2 y2
    set nf [dict get $size nf]
    set l [dict get $size l]
    set pitch [pitch $size]
    set geo($inst) [dict create x1 [on_grid $x1] y1 [on_grid $y1] x2 [on_grid $x2] y2 [on_grid $y2] \
        w [dict get $size w] l $l nf $nf pitch $pitch]
}

proc part {generator inst x y size} {
    global geo
    device sky130_fd_pr__$generator $inst $x $y {*}$size
    lassign [bounds $inst] x1 y1 x2 y2
    set geo($inst) [dict create x1 [on_grid $x1] y1 [on_grid $y1] x2 [on_grid $x2] y2 [on_grid $y2]]
}

proc g {inst key} {
    global geo
    return [dict get $geo($inst) $key]
}

proc cx {inst} { expr {([g $inst x1] + [g $inst x2]) / 2.0} }
proc cy {inst} { expr {([g $inst y1] + [g $inst y2]) / 2.0} }
proc strip {inst k} { expr {[cx $inst] + ($k - [g $inst nf] / 2.0) * [g $inst pitch]} }
proc finger {inst j} { expr {[cx $inst] + ($j - ([g $inst nf] - 1) / 2.0) * [g $inst pitch]} }
proc gate_top {inst} { expr {[g $inst y2] - 0.775} }
proc gate_bottom {inst} { expr {[g $inst y1] + 0.775} }
proc ring_top {inst} { expr {[g $inst y2] - 0.265} }
proc ring_bottom {inst} { expr {[g $inst y1] + 0.265} }
proc strip_low {inst} { expr {[cy $inst] - [g $inst w] / 2.0} }

# Resistor strip j of an array and its end pads
proc res_x {inst j pitch count} { expr {[cx $inst] + ($j - ($count - 1) / 2.0) * $pitch} }
proc pad_low {inst} { expr {[g $inst y1] + 1.9} }
proc pad_high {inst} { expr {[g $inst y2] - 1.9} }

# Left edge of a MIM top plate
proc plate_x {inst} { expr {[g $inst x1] + 0.4} }

# Two stacked MIMs in parallel: top plates joined on metal4, bottom plates on metal3
proc plate_bridge {lower upper} {
    set x [cx $lower]
    wire metal4 [expr {$x - 7}] [expr {[g $lower y2] - 1}] [expr {$x - 5}] [expr {[g $upper y1] + 1}]
    wire metal3 [expr {$x + 5}] [expr {[g $lower y2] - 0.2}] [expr {$x + 7}] [expr {[g $upper y1] + 0.2}]
}

# TERMINAL HELPERS
# Gate pad bar on one side, stretched sideways to x
proc gate_bar {inst side x} {
    set y [expr {$side eq "top" ? [gate_top $inst] : [gate_bottom $inst]}]
    set half [expr {max(0.145, [g $inst l] / 2.0 - 0.02)}]
    set x1 [expr {min([cx $inst] - $half, $x - 0.15)}]
    set x2 [expr {max([cx $inst] + $half, $x + 0.15)}]
    wire metal1 $x1 [expr {$y - 0.115}] $x2 [expr {$y + 0.115}]
}

# Gate of a single finger device straight up or down to a track
proc gate_to {inst side y} {
    set yp [expr {$side eq "top" ? [gate_top $inst] : [gate_bottom $inst]}]
    set x [cx $inst]
    wire metal1 [expr {$x - 0.13}] [expr {min($yp, $y)}] [expr {$x + 0.13}] [expr {max($yp, $y)}]
    via1 $x $y
}

# Gate of a single finger device straight up on metal1 into a track at y
proc gate_up {inst y} {
    wire metal1 [expr {[cx $inst] - 0.13}] [gate_top $inst] [expr {[cx $inst] + 0.13}] $y
}

# An unused short gate pad is below the metal1 minimum area, so it is widened
proc pad_fill {inst side} {
    set y [expr {$side eq "top" ? [gate_top $inst] : [gate_bottom $inst]}]
    wire metal1 [expr {[cx $inst] - 0.185}] [expr {$y - 0.115}] [expr {[cx $inst] + 0.185}] [expr {$y + 0.115}]
}

# Strip k over metal2 to a vertical at x, then metal1 to a track at y
proc jog {inst k x y} {
    set xs [strip $inst $k]
    set ym [cy $inst]
    via1 $xs $ym
    hwire metal2 $xs $x $ym 0.13
    via1 $x $ym
    if {$y ne ""} {
        vwire metal1 $x $ym $y
        via1 $x $y
    }
}

# Strip k over metal2 to a supply strap
proc to_rail {inst k y} {
    set xs [strip $inst $k]
    via1 $xs [cy $inst]
    vwire metal2 $xs [cy $inst] $y 0.13
    via1 $xs $y
}

# Guard ring to a supply strap on metal1
proc tie {inst side y {x ""}} {
    if {$x eq ""} { set x [cx $inst] }
    set yr [expr {$side eq "top" ? [ring_top $inst] : [ring_bottom $inst]}]
    mcon $x $yr
    vwire metal1 $x $yr $y
}

# Alternating gate pads of a short multi-finger unit joined over its right guard ring,
# with a via to the gate bus on the top or bottom ring
proc gate_tie {inst side} {
    set xr [expr {[g $inst x2] - 0.265}]
    set yt [gate_top $inst]
    set yb [gate_bottom $inst]
    wire metal1 [expr {[finger $inst 0] - 0.145}] [expr {$yb - 0.115}] [expr {$xr + 0.13}] [expr {$yb + 0.115}]
    wire metal1 [expr {[finger $inst 1] - 0.145}] [expr {$yt - 0.115}] [expr {$xr + 0.13}] [expr {$yt + 0.115}]
    set yv [expr {$side eq "top" ? [ring_top $inst] : [ring_bottom $inst]}]
    wire metal1 [expr {$xr - 0.13}] [expr {min($yb - 0.115, $yv)}] [expr {$xr + 0.13}] [expr {max($yt + 0.115, $yv)}]
    via1 $xr $yv
}

# The same with the via to a gate bus at any height y
proc gate_join {inst y} {
    set xr [expr {[g $inst x2] - 0.265}]
    set yt [gate_top $inst]
    set yb [gate_bottom $inst]
    wire metal1 [expr {[finger $inst 0] - 0.145}] [expr {$yb - 0.115}] [expr {$xr + 0.13}] [expr {$yb + 0.115}]
    wire metal1 [expr {[finger $inst 0] - 0.145}] [expr {$yt - 0.115}] [expr {$xr + 0.13}] [expr {$yt + 0.115}]
    wire metal1 [expr {$xr - 0.13}] [expr {min($yb - 0.115, $y)}] [expr {$xr + 0.13}] [expr {max($yt + 0.115, $y)}]
    via1 $xr $y
}

# Height of a net's horizontal track, from the cell's own track dictionary
proc t {net} { global track; dict get $track $net }

# Shorted dummy unit: strips and gates in one metal1 plate, tied to its outer guard ring
proc dummy {inst outer} {
    set nf [g $inst nf]
    set xa [expr {[strip $inst 0] - 0.115}]
    set xb [expr {[strip $inst $nf] + 0.115}]
    wire metal1 $xa [expr {[g $inst y1] + 0.66}] $xb [expr {[g $inst y2] - 0.66}]
    set xr [expr {$outer eq "left" ? [g $inst x1] + 0.265 : [g $inst x2] - 0.265}]
    mcon $xr [cy $inst]
    hwire metal1 $xr [expr {$outer eq "left" ? $xa : $xb}] [cy $inst] 0.145
}

# Metal2 buses over the strips of a row of units placed at y0, evenly spread
proc row_buses {y0 size nets} {
    set w [dict get $size w]
    set buses [dict create]
    set i 0
    foreach net $nets {
        dict set buses $net [on_grid [expr {$y0 + 1.05 + $w / 8.0 + $i * $w / 4.0}]]
        incr i
    }
    return $buses
}

# One row of matched units. Each unit is {instance gate drain source} or {instance dummy};
# drains sit on the even strips, sources on the odd ones. Neighbours share their guard
# rings, so every unit of a row must have the same height: rings of different heights
# put their contact rows out of step (licon.2).
proc unit_row {units x0 y0 size buses gate_side {type nfet}} {
    set x $x0
    set index 0
    foreach unit $units {
        lassign $unit inst gate drain source
        mos $type $inst $x $y0 $size
        if {$gate eq "dummy"} {
            dummy $inst [expr {$index == 0 ? "left" : "right"}]
        } else {
            for {set k 0} {$k <= [g $inst nf]} {incr k} {
                set net [expr {$k % 2 ? $source : $drain}]
                via1 [strip $inst $k] [dict get $buses $net]
            }
            gate_tie $inst [dict get $gate_side $gate]
        }
        set x [expr {[g $inst x2] - 0.53}]
        incr index
    }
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
