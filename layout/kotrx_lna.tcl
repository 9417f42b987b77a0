source layout/common.tcl
load kotrx_lna

# DEVICE SIZES
set size(M1) {w 2 l 0.15 nf 60}
set size(M2) {w 2 l 0.15 nf 60}
set size(M3) {w 1.33 l 0.15 nf 1}
set size(M4) {w 2 l 0.15 nf 1}
set size(R1) {w 0.69 l 20.62}
set size(R2) {w 0.69 l 9.74}
set size(R3) {w 2.85 l 0.6}
set size(R4) {w 5.73 l 1.2 nx 5}   ;# two rows give the ten strips
set size(C1) {w 17.2 l 17.2}
set size(C2) {w 8.8 l 8.8}
set size(C3) {w 22.22 l 22.22}

# OUTLINE
set width 97.5
set height 43

# HELPERS
proc middle {instance} {
    lassign [bounds $instance] x1 y1 x2 y2
    return [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
}

# Contact row on the bottom side of a guard ring, with metal1 down to the vss strap
proc ring_tie {x1 x2 ring} {
    wire metal1 $x1 5 $x2 [expr {$ring + 0.2}]
    wire viali [expr {$x1 + 0.08}] $ring [expr {$x2 - 0.08}] [expr {$ring + 0.17}]
}

# PLACEMENT
device sky130_fd_pr__nfet_01v8 M1 25.365 7.55 {*}$size(M1)
device sky130_fd_pr__nfet_01v8 M2 25.365 11.29 {*}$size(M2)
# C1 keeps its top edge under the gate band whatever its size.
set c1_shift [expr {18.52 - [dict get $size(C1) w]}]
device sky130_fd_pr__cap_mim_m3_1 C1 2.5 [expr {8.0 + $c1_shift}] {*}$size(C1)
device sky130_fd_pr__res_high_po_0p69 R1 56.2 5.5 {*}$size(R1)
device sky130_fd_pr__nfet_01v8 M4 59.0 5.5 {*}$size(M4)
device sky130_fd_pr__nfet_01v8 M3 61.3 5.5 {*}$size(M3)
device sky130_fd_pr__res_high_po_2p85 R3 50.15 17.2 {*}$size(R3)
device sky130_fd_pr__res_high_po_0p69 R2 51.2 23.66 {*}$size(R2)
device sky130_fd_pr__cap_mim_m3_1 C3A 26.5 17.0 {*}$size(C3)
device sky130_fd_pr__cap_mim_m3_1 C3B 54.2 17.0 {*}$size(C3)
device sky130_fd_pr__res_high_po_5p73 R4A 64.0 5.5 {*}$size(R4)
device sky130_fd_pr__res_high_po_5p73 R4B 64.0 12.16 {*}$size(R4)
device sky130_fd_pr__cap_mim_m3_1 C2 80.0 20.0 {*}$size(C2)

# SUPPLY STRAPS
pin vss metal1 0 2 $width 5
pin vdda metal1 0 [expr {$height - 3}] $width $height

# CASCODE STACK: M1 AND M2
# The two guard rings abut, so the shared drain is one metal2 plate between the devices.
lassign [middle M1] mx y1
set y2 [lindex [middle M2] 1]

# strip contacts
# Even strips are the M1 source and the M2 drain, odd strips the shared drain.
for {set k 0} {$k <= 60} {incr k} {
    set x [expr {$mx + ($k - 30) * 0.48}]
    if {$k % 2 == 0} {
        wire via1 [expr {$x - 0.13}] [expr {$y1 - 0.9}] [expr {$x + 0.13}] [expr {$y1 - 0.2}]
        wire via1 [expr {$x - 0.13}] [expr {$y2 + 0.2}] [expr {$x + 0.13}] [expr {$y2 + 0.9}]
    } else {
        wire via1 [expr {$x - 0.13}] [expr {$y1 + 0.2}] [expr {$x + 0.13}] [expr {$y1 + 0.9}]
        wire via1 [expr {$x - 0.13}] [expr {$y2 - 0.9}] [expr {$x + 0.13}] [expr {$y2 - 0.2}]
    }
}

# source, drain and out plates
wire metal2 26.0 5.5 55.2 [expr {$y1 - 0.14}]
wire metal2 26.0 [expr {$y1 + 0.14}] 55.2 [expr {$y2 - 0.14}]
wire metal2 26.0 [expr {$y2 + 0.14}] 55.2 16.0

# gate bars over the alternating poly contacts
wire metal1 23.2 [expr {$y1 - 1.5}] 59.95 [expr {$y1 - 1.16}]
wire metal1 23.2 [expr {$y1 + 1.16}] 56.4 [expr {$y1 + 1.75}]
wire metal1 55.9 [expr {$y1 - 1.5}] 56.4 [expr {$y1 + 1.75}]
wire metal1 26.2 [expr {$y2 - 1.59}] 56.4 [expr {$y2 - 1.16}]
wire metal1 26.2 [expr {$y2 + 1.16}] 56.4 [expr {$y2 + 1.76}]
wire metal1 55.9 [expr {$y2 - 1.59}] 56.4 19.5

# M1 guard ring to vss
set ring [expr {$y1 - 1.87}]
wire metal1 25.9 [expr {$ring - 0.03}] 55.3 [expr {$ring + 0.2}]
wire viali 26.0 $ring 55.2 [expr {$ring + 0.17}]
foreach x {26.5 40.1 53.5} {
    ring_tie $x [expr {$x + 1}] $ring
}

# GATE AND SOURCE
# source band and the C1 bottom plate
pin source metal2 0 5.5 2 7.5
wire metal2 0 5.5 26.0 7.5
wire metal3 2.5 5.5 22.5 [expr {8.2 + $c1_shift}]
wire via2 3.0 5.7 22.0 7.3

# gate band, C1 top plate and the drop to M1
# The landing under the top plate keeps 1.2 um from the C1 bottom plate (capm.2b).
pin gate metal2 0 28.4 2 30.4
wire metal2 0 28.4 25.2 30.4
wire metal3 3.5 28.3 20.5 30.4
wire via2 4.0 28.5 11.5 30.2
wire via3 12.5 28.5 20.0 30.2
wire metal4 3.5 26.3 20.5 30.4
wire metal1 23.2 8.1 25.2 30.4
wire via1 23.4 28.6 25.0 30.2

# BIAS: R1, M4 AND M3
ring_tie 56.55 57.25 5.68
ring_tie 60.42 60.88 5.68
ring_tie 62.6 63.15 5.68

# ib from the top of R1 to M4 and M3
wire metal1 57.08 30.0 59.1 31.0
wire metal1 58.7 9.0 59.1 31.0
wire via1 58.77 9.05 59.03 9.45
wire metal2 58.7 9.0 63.0 9.5
wire via1 60.145 7.6 60.405 8.4
wire metal2 60.1 7.55 60.45 9.5
pin ib metal2 62.0 0 63.0 2
wire metal2 62.0 0 63.0 9.5

# M3 diode and source
wire metal1 62.02 7.88 62.25 8.5
wire metal1 62.21 8.04 62.5 8.5
wire metal1 62.02 8.4 62.6 8.95
wire via1 62.22 8.55 62.48 8.81
wire metal1 62.46 6.8 63.3 7.6
wire viali 63.06 6.8 63.23 7.6

# M4 gate
pin fast metal2 59.55 0 60.55 2
wire metal2 59.55 0 60.55 5.46
wire metal1 59.91 5.2 60.2 6.39
wire metal1 59.85 5.15 60.26 5.55
wire via1 59.925 5.2 60.185 5.46

# Unused poly contacts are padded out to the metal1 minimum area.
wire metal1 62.21 6.0 62.5 6.39
wire metal1 59.91 8.71 60.2 9.05

# CASCODE GATE: R3, R2 AND C3
# The C3 pair leaves a 3.6 um gap for the cascode landing, 1.2 um from either
# bottom plate (capm.2b).
wire metal1 53.8 18.5 56.4 19.5

# R3 ring to the C3 bottom plates
wire viali 50.55 17.38 51.1 17.55
wire metal1 50.5 17.3 51.15 17.75
wire via1 50.55 17.3 51.1 17.75
wire metal2 50.5 17.25 51.15 17.8
wire via2 50.55 17.3 51.1 17.75
wire metal3 50.4 17.1 54.4 18.2

# R2 ring to the R3 ring
# The rings are bridged on li because overlapping contact rows from two generators
# give non-rectangular licon.
wire locali 51.5 23.3 51.8 24.0
wire locali 53.0 23.3 53.3 24.0

# cascode node up to the C3 top plates
wire metal1 52.08 22.5 52.67 24.7
wire via1 52.1 24.7 52.65 26.4
wire metal2 52.0 24.6 52.75 26.5
wire via2 52.05 24.65 52.7 26.45
wire metal3 51.8 24.4 52.98 26.7
wire via3 51.9 24.5 52.88 26.6
wire metal4 51.8 24.4 55.0 26.7
wire metal4 30.0 39.0 47.0 40.95
wire metal4 30.0 39.95 74.0 40.95
wire metal4 57.0 39.0 74.0 40.95

# R2 to vdda
wire metal1 52.08 38.3 52.67 40.2

# C3 bottom plates to the vss strap
wire metal3 57.0 2.2 58.5 17.2
wire metal2 57.0 2.2 58.5 4.8
wire via1 57.1 2.3 57.6 4.7
wire via2 57.9 2.3 58.4 4.7

# TANK: R4 AND C2
lassign [middle R4A] rx ya
set yb [lindex [middle R4B] 1]
ring_tie 65.0 66.0 5.68
ring_tie 94.0 95.0 5.68

# out on the inner strip ends
for {set i 0} {$i < 5} {incr i} {
    set x [expr {$rx + ($i - 2) * 6.21}]
    wire via1 [expr {$x - 2.7}] [expr {$ya + 0.7}] [expr {$x + 2.7}] [expr {$ya + 2.5}]
    wire via1 [expr {$x - 2.7}] [expr {$yb - 2.5}] [expr {$x + 2.7}] [expr {$yb - 0.7}]
}
wire metal2 55.2 14.0 64.5 16.0
wire metal2 64.0 [expr {$ya + 0.5}] $width 15.3
pin out metal2 [expr {$width - 2}] 11.0 $width 13.0

# tank on the outer strip ends
wire metal1 64.85 [expr {$ya - 2.62}] 96.8 [expr {$ya - 0.575}]
wire metal1 64.85 [expr {$yb + 0.575}] 96.8 [expr {$yb + 2.62}]
wire metal1 96.0 [expr {$ya - 2.62}] 96.8 [expr {$yb + 2.62}]

# tank up to the C2 top plate
wire via1 81.0 16.45 91.0 17.15
wire metal2 80.9 16.4 91.1 18.1
wire via2 81.0 17.4 91.0 18.0
wire metal3 80.9 16.4 91.1 18.75
set c2_right [expr {80.0 + [dict get $size(C2) w] - 0.7}]
wire via3 81.2 16.5 [expr {$c2_right - 0.2}] 17.25
wire metal4 81.0 16.4 $c2_right 20.5

# C2 bottom plate to C3
wire metal3 78.0 21.0 80.2 24.0

finish kotrx_lna
