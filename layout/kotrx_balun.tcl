source layout/common.tcl
load kotrx_balun

# DEVICE SIZES
# Transistors give the width per finger (total W / nf). Resistors with nx are
# drawn as nx strips side by side and wired in parallel here.
array set size {
    rf_nfet   {w 0.5 l 0.15 nf 24}
    bias_nfet {w 0.5 l 0.15 nf 1}
    mirror    {w 4 l 0.5 nf 8}
    degen     {w 5.73 l 9.51 nx 4 viagb 100}
    load_cg   {w 5.73 l 6.05}
    load_cs   {w 5.73 l 6.96}
    bias_res  {w 0.69 l 6.59 viagb 100}
    rep_res   {w 0.69 l 48.88 viagb 100}
    gate_res  {w 0.69 l 20.62}
    mim       {w 22.22 l 22.22}
    mim_gcs   {w 15.62 l 15.62}
}

set width 82
set height 80

# HELPERS
proc fmt {value} { format %.3f $value }

# Generator cell with its bounding box centred on (x, y), flipped upside down on request.
proc place {generator name x y params {flip 0}} {
    device sky130_fd_pr__$generator $name 0 0 {*}$params
    if {$flip} {
        select cell $name
        upsidedown
        select clear
    }
    lassign [bounds $name] x1 y1 x2 y2
    set llx [expr {round(($x - ($x2 - $x1) / 2.0) * 200) / 200.0}]
    set lly [expr {round(($y - ($y2 - $y1) / 2.0) * 200) / 200.0}]
    select cell $name
    move to [fmt $llx]um [fmt $lly]um
    select clear
}

# Rectangle from any two corners.
proc area {layer x1 y1 x2 y2} {
    rect $layer [fmt [expr {min($x1, $x2)}]] [fmt [expr {min($y1, $y2)}]] \
        [fmt [expr {max($x1, $x2)}]] [fmt [expr {max($y1, $y2)}]]
}

proc box_at {layer x y half_x half_y} {
    area $layer [expr {$x - $half_x}] [expr {$y - $half_y}] \
        [expr {$x + $half_x}] [expr {$y + $half_y}]
}

proc via1_tall {x y} {
    box_at metal1 $x $y 0.13 0.19
    box_at metal2 $x $y 0.13 0.19
    box_at via1 $x $y 0.13 0.13
}

# Via1 with its met1 pad stretched sideways instead of up and down.
proc via1_flat {x y} {
    box_at metal1 $x $y 0.19 0.13
    box_at metal2 $x $y 0.13 0.19
    box_at via1 $x $y 0.13 0.13
}

proc via2_wide {x y} {
    box_at metal2 $x $y 0.2 0.2
    box_at metal3 $x $y 0.2 0.2
    box_at via2 $x $y 0.14 0.14
}

proc via3_wide {x y} {
    box_at metal3 $x $y 0.2 0.2
    box_at metal4 $x $y 0.2 0.2
    box_at via3 $x $y 0.16 0.16
}

# Metal3 landing in a gap between MIMs, from a met4 plate link down to met2.
proc island {x y} {
    box_at metal3 $x $y 0.3 0.25
    via3_wide $x $y
    via2_wide $x $y
}

# Wires of a given half width, horizontal or vertical.
proc hbar {layer x1 x2 y {half 0.2}} {
    area $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}
proc vbar {layer x y1 y2 {half 0.2}} {
    area $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# RF nfet of 24 fingers. Even diffusion columns are strapped on met2 to
# even_end, odd columns to odd_end. Gate contacts alternate between the top
# and bottom rows, so both rows are tied by met1 bars to a link left of the guard.
proc rf_nfet {name x y even_end odd_end {flip 0}} {
    place nfet_01v8 $name $x $y $::size(rf_nfet) $flip
    for {set i 0} {$i <= 24} {incr i} {
        set column [expr {$x - 5.76 + 0.48 * $i}]
        set end [expr {$i % 2 ? $odd_end : $even_end}]
        vbar metal2 $column $y $end 0.13
        via1_tall $column $y
        via1_tall $column $end
    }
    set link [expr {$x - 7.22}]
    area metal1 [expr {$link - 0.175}] [expr {$y + 0.41}] [expr {$x + 5.665}] [expr {$y + 0.64}]
    area metal1 [expr {$link - 0.175}] [expr {$y - 0.64}] [expr {$x + 5.665}] [expr {$y - 0.41}]
    vbar metal1 $link [expr {$y - 0.64}] [expr {$y + 0.64}] 0.175
}

# Four degeneration strips in one guard ring, their end contacts joined on met1.
proc degen_bank {name x y} {
    place res_high_po_5p73 $name $x $y $::size(degen)
    foreach sign {1 -1} {
        area metal1 [expr {$x - 12.16}] [expr {$y + $sign * 4.73}] \
            [expr {$x + 12.16}] [expr {$y + $sign * 6.775}]
    }
}

# Single-finger bias nfet. The unused lower gate contact is padded to the met1 minimum area.
proc bias_nfet {name x y} {
    place nfet_01v8 $name $x $y $::size(bias_nfet)
    area metal1 [expr {$x - 0.145}] [expr {$y - 0.71}] [expr {$x + 0.145}] [expr {$y - 0.41}]
}

# PMOS mirror device, sources strapped up to the vdda rail and drains down to y = 69.2.
# Its n-well ring has contacts along the top side, joined to the rail by the caller.
proc mirror_pfet {name x y drain_via} {
    place pfet_01v8 $name $x $y [concat $::size(mirror) viagt 100]
    for {set i 0} {$i <= 8} {incr i} {
        set column [expr {$x - 3.16 + 0.79 * $i}]
        via1_tall $column $y
        if {$i % 2} {
            vbar metal2 $column $y 69.2 0.13
            if {$drain_via} { via1_tall $column 69.2 }
        } else {
            vbar metal2 $column $y 78.5 0.13
            via1_tall $column 78.5
        }
    }
}

# RAILS
pin vss metal1 0 2 $width 5
pin vdda metal1 0 [expr {$height - 3}] $width $height

# COMMON-GATE HALF
degen_bank R5 67 65.535
rf_nfet M4 67 55.37 59.6 51.4
place res_high_po_5p73 R9 67 46.935 $size(load_cg)

# R9 contact widened under the drain straps
area metal1 61.5 49.935 72.5 51.98

# COMMON-SOURCE HALF
degen_bank R3 67 14.465
rf_nfet M3 67 24.63 20.4 28.6 1
place res_high_po_5p73 R10 67 33.52 $size(load_cs)

# R10 contact widened under the drain straps, R3 to vss
area metal1 61.5 28.02 72.5 30.065
area metal1 54.84 4.5 79.16 8.5

# OUTPUTS
area metal1 69 50.6 81.3 51.4
via1_tall 81 51
pin outp metal2 80 50 82 52
area metal1 69 28.6 81.3 29.4
via1_tall 81 29
pin outn metal2 80 28 82 30

# LOAD SUPPLY
vbar metal2 75.5 78.5 40
via1_tall 75.5 78.5
via1_tall 75.5 40
area metal1 64.2 37 69.8 43.9
area metal1 69.8 39.6 75.8 40.4

# The feed is continued below the centre line so that outn crosses it exactly as outp does.
vbar metal2 75.5 40 21.5

# SINK
degen_bank R2 40.5 62.035
rf_nfet M2 40.5 72.2 67.8 74.5

# sink return to vss
area metal1 52.66 55.26 53.5 57.305
vbar metal1 53 3.5 57.3 0.5

# NODE X
area metal1 34.5 74 74 75
area metal1 60 72 74 74.5
via2_wide 51.36 74.5
via1_tall 51.36 74.5

# BIAS MIRROR
mirror_pfet M7 7 72.9 0
mirror_pfet M6 14.99 72.9 1
area metal1 3.4 75.7 18.59 77

# common gate bar, diode tap on M6
hbar metal1 3.4 18.4 70.58 0.125
via1_flat 17.36 70.58

# drain buses, pb on met1 and ng on met2
hbar metal1 12.4 17.37 69.2 0.25
hbar metal2 4.5 10 69.2

# REPLICA
place res_high_po_0p69 R8 3.6 33.35 $size(rep_res)
place res_high_po_0p69 R7 6 54.5 $size(bias_res)
bias_nfet M8 6 46.6
area metal1 3.3 58 6.3 59.5
area metal1 3.3 4.5 3.9 7.5

# M8 source to R7, drain and gate to ng
via1_tall 5.78 46.6
vbar metal2 5.78 46.6 50.2 0.13
via1_tall 5.78 50.2
via1_tall 6.22 46.6
hbar metal2 6.09 10 46.6 0.15
area metal1 6.105 46.8 6.335 47.24

# REFERENCE AND MIRROR INPUT
place res_high_po_0p69 R1 12 12 $size(bias_res)
bias_nfet M1 12 19.8
place res_high_po_0p69 R6 17 12 $size(bias_res)
bias_nfet M5 17 19.8

# sources to the resistors, resistors to vss
foreach x {12 17} {
    via1_tall [expr {$x - 0.22}] 19.8
    vbar metal2 [expr {$x - 0.22}] 19.8 16.3 0.13
    via1_tall [expr {$x - 0.22}] 16.3
    area metal1 [expr {$x - 0.3}] 4.5 [expr {$x + 0.3}] 7.2
}

# M1 diode, M5 drain up to pb
area metal1 12.105 19.9 12.335 20.35
via1_tall 17.22 19.8
vbar metal2 17.22 19.8 22.5 0.13
via1_tall 17.22 22.5
vbar metal1 17.22 22.3 69.45 0.15

# CS GATE BIAS
place res_high_po_0p69 R4 30.5 19.22 $size(gate_res)

# CAPACITORS
foreach {name x y} {C3a 14.44 65.82 C3b 14.44 40 C4a 14.44 14.18
                    C1a 40.72 65.82 C1b 40.72 40 C4b 40.72 14.18} {
    place cap_mim_m3_1 $name $x $y $size(mim)
}
place cap_mim_m3_1 C2 63.34 40 $size(mim_gcs)

# Bottom plates are joined by the met4 straps the generator puts over each
# plate's right edge, top plates by met4 across the gap between rows.
# C3 and C4a bottoms
area metal4 25.98 51 26.46 54.6
area metal4 25.98 25.3 26.46 28.9
# C1 bottoms, C1b bottom to C2 top
area metal4 52.26 51 52.74 54.6
area metal4 52.26 38.5 55.5 41.5
# C3 tops
area metal4 17.8 50.5 21.2 55.2
# C1 tops and the in landing
area metal4 34 50.5 37 55.2
area metal4 26.92 39.6 29.5 40.4
# C4 tops to their landings
area metal4 29.2 24.8 30.2 27.34
area metal4 26.92 26.84 30.2 27.34
area metal4 11.6 24.8 12.4 27.34

# C4 bottoms to vss
foreach x {25.08 51.36} {
    via2_wide $x 8
    vbar metal2 $x 3.5 8
    via1_tall $x 3.5
}

# NG
via1_tall 59.78 55.37
hbar metal2 9.8 59.78 55.37
vbar metal2 9.8 46.45 69.4
island 19.5 52.91
vbar metal2 19.5 52.91 55.37

# GCS
via1_tall 59.78 24.63
hbar metal2 30.5 59.78 24.63
vbar metal2 58.6 24.63 34.5
hbar metal2 58.6 70.68 34.5
via2_wide 70.68 34.5
vbar metal2 30.5 24.63 30.5
via1_tall 30.5 30.5

# IB
pin ib metal2 27.4 0 28.4 2
vbar metal2 27.9 0 20.46
via1_tall 27.9 20.46
area metal1 11.855 20.21 28.05 20.71
hbar metal2 27.9 30.5 7.9
via1_tall 30.5 7.9

# up to the sink gate, kept clear of the R2 guard contacts
vbar metal1 27 20.21 72.45 0.15
hbar metal1 26.85 33.3 72.2 0.25

# C4 top landings
island 27.22 27.09
island 12 27.09
hbar metal2 12 27.22 27.09
via1_tall 27 27.09

# IN
island 27.22 40
hbar metal2 0 27.22 40
pin in metal2 0 39 2 41

finish kotrx_balun
