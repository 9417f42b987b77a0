source layout/common.tcl
load kotrx_bias

# DEVICE SIZES
# Transistors give the width per finger (total W / nf).
set size(unit)    {w 2 l 1 nf 1}          ;# M1..M5, M21, pair dummies
set size(mirror)  {w 5 l 1 nf 4}          ;# M6, M7, M9..M11, mirror dummies
set size(lna)     {w 5 l 1 nf 4}          ;# M8
set size(r1)      {w 1.41 l 25 nx 3}      ;# dummy, R1, dummy
set size(switch)  {w 0.42 l 0.15 nf 1}    ;# M13..M19, M22
set size(sense)   {w 0.42 l 1 nf 1}       ;# M23
set size(pullup)  {w 0.42 l 20 nf 1}      ;# M20
set size(inv_p)   {w 1 l 0.15 nf 1}       ;# M12

# CELL FRAME
set width 66
set height 39
set vss_y 3.5
set vdda_y [expr {$height - 1.5}]
set top_row [expr {$height - 3.5}]       ;# top of the p-channel row

# Horizontal metal1 tracks between the n-channel row and the middle of the cell
set track [dict create pd 10.6 start 11.4 nbias 12.2]

pin vss metal1 0 2 $width 5
pin vdda metal1 0 [expr {$height - 3}] $width $height

# REFERENCE RESISTOR R1
# The outer strips are dummies. Their plates run down into the vss strap and
# carry the return from the top of R1, so no current flows in the guard ring.
part res_high_po_1p41 R1 1.0 5.5 $size(r1)
set r1_pitch [expr {[dict get $size(r1) w] + 0.48}]
foreach j {0 2} {
    set x [res_x R1 $j $r1_pitch 3]
    wire metal1 [expr {$x - 0.6}] 4.5 [expr {$x + 0.6}] [expr {[g R1 y2] - 0.9}]
}
wire metal1 [expr {[res_x R1 0 $r1_pitch 3] - 0.6}] [expr {[pad_high R1] - 0.9}] \
    [expr {[res_x R1 2 $r1_pitch 3] + 0.6}] [expr {[pad_high R1] + 0.9}]
tie R1 bottom $vss_y
via1 [cx R1] [pad_low R1]

# K = 4 PAIR
# D M2 M3 M1 M4 M5 D. The n-channel row is placed so that its rs bus is level
# with the foot of R1.
set n_y [expr {[pad_low R1] - 1.8}]
set k_bus [row_buses $n_y $size(unit) {vss rs pbias nbias}]
unit_row {
    {MD1 dummy}
    {M2 nbias pbias rs}
    {M3 nbias pbias rs}
    {M1 nbias nbias vss}
    {M4 nbias pbias rs}
    {M5 nbias pbias rs}
    {MD2 dummy}
} 8.4 $n_y $size(unit) $k_bus {nbias top}
foreach inst {MD1 M2 M3 M1 M4 M5 MD2} { tie $inst bottom $vss_y }
set gate_bus [ring_top M1]
hwire metal2 [expr {[g M2 x2] - 0.265}] [expr {[g M5 x2] - 0.265}] $gate_bus 0.13
vwire metal2 [strip M1 0] [dict get $k_bus nbias] $gate_bus 0.13
vwire metal2 [strip M1 1] [dict get $k_bus vss] $vss_y 0.13
via1 [strip M1 1] $vss_y
hwire metal2 [cx R1] [strip M5 1] [dict get $k_bus rs] 0.13

# P-CHANNEL MIRROR ROW
# Top-aligned in one n-well. Nothing is placed under M8, so a wider M8 grows
# downwards into free space, and its buses and drops follow its strips. M8 abuts
# its neighbours instead of sharing their guard rings, because the contact rows
# of rings with different heights fall out of step.
set x 9.0
foreach {inst key} {MD3 mirror M6 mirror M7 mirror M9 mirror M10 mirror M11 mirror M8 lna MD4 mirror} {
    mos pfet $inst $x [expr {$top_row - [dict get $size($key) w] - 2.19}] $size($key)
    tie $inst top $vdda_y
    set x [expr {[g $inst x2] - ($inst in {M11 M8} ? 0 : 0.53)}]
}

# The dummy plates are wider than 3 um, so they are joined to their ties rather
# than spaced 0.28 um from them.
foreach {inst side} {MD3 left MD4 right} {
    dummy $inst $side
    vwire metal1 [cx $inst] [expr {[g $inst y2] - 0.7}] $vdda_y
}

# drains on metal2 below the source vias, sources up to vdda
foreach inst {M6 M7 M9 M10 M11 M8} {
    set y [expr {[strip_low $inst] + 1.0}]
    foreach k {0 2 4} { via1 [strip $inst $k] $y }
    hwire metal2 [strip $inst 0] [strip $inst 4] $y 0.13
    foreach k {1 3} { to_rail $inst $k $vdda_y }
    gate_tie $inst top
    via2 [expr {[g $inst x2] - 0.265}] [ring_top $inst]
    set drain($inst) $y
}

# pbias gate bus on metal3 along the top ring, with the M7 diode
set pbias_y [ring_top M7]
vwire metal2 [strip M7 0] $drain(M7) $pbias_y 0.13
via2 [strip M7 0] $pbias_y

# PULL-UP M20 AND ITS SUPPLY
# vdda comes down over the left mirror dummy, which has no metal2. The gate
# goes down to pd left of the nbias drop.
mos pfet M20 [expr {[cx MD3] - 0.835}] 24.0 $size(pullup)
set x [strip M20 0]
vwire metal2 $x [cy M20] $vdda_y 0.13
via1 $x $vdda_y
via1 $x [cy M20]
mcon [expr {[g M20 x1] + 0.265}] [cy M20]
hwire metal1 [expr {[g M20 x1] + 0.265}] $x [cy M20] 0.145
vwire metal1 15.5 [t pd] [gate_bottom M20]
set x [strip M20 1]
via1 $x [cy M20]
vwire metal2 $x [cy M20] [t start] 0.13
via1 $x [t start]

# N-CHANNEL SWITCHES AND START-UP SENSE
# Each output switch sits under the strip its mirror drops on.
proc pd_switch {inst x} {
    global size n_y vss_y
    mos nfet $inst [expr {$x - 0.835}] $n_y $size(switch)
    tie $inst bottom $vss_y
    to_rail $inst 1 $vss_y
    pad_fill $inst bottom
}

# mirror  output  switch
foreach {inst net sw} {M9 ib_balun M17 M10 ib_mixer M18 M11 ib_lobuf M19 M8 ib_lna M16} {
    set x [strip $inst 4]
    pd_switch $sw $x
    via1 $x [cy $sw]
    vwire metal2 $x [cy $sw] [expr {$height - 2}] 0.13
    gate_up $sw [t pd]
    pin $net metal2 [expr {$x - 0.5}] [expr {$height - 2}] [expr {$x + 0.5}] $height
}

# nbias and pbias drops to the pair
set x [strip M6 4]
vwire metal2 $x $gate_bus $drain(M6) 0.13
via1 $x [t nbias]
set x [strip M7 4]
vwire metal2 $x [dict get $k_bus pbias] $drain(M7) 0.13
hwire metal2 [strip M2 0] $x [dict get $k_bus pbias] 0.13

# M23 under the pbias drop, gate to start
mos nfet M23 [expr {$x - 0.835}] $n_y $size(sense)
tie M23 bottom $vss_y
to_rail M23 1 $vss_y
via1 $x [cy M23]
vwire metal2 $x [cy M23] [dict get $k_bus pbias] 0.13
via1 [cx M23] [gate_top M23]
vwire metal2 [cx M23] [gate_top M23] [t start] 0.13
via1 [cx M23] [t start]

# M22, M15 and M21 between the output switches
pd_switch M22 [expr {[g M23 x2] + 1.415}]
gate_up M22 [t pd]
pd_switch M15 [expr {[g M17 x2] + 1.865}]
gate_up M15 [t pd]
foreach {inst net} {M22 start M15 nbias} {
    set x [strip $inst 0]
    via1 $x [cy $inst]
    vwire metal2 $x [cy $inst] [t $net] 0.13
    via1 $x [t $net]
}
mos nfet M21 [expr {[g M18 x2] + 0.63}] $n_y $size(unit)
tie M21 bottom $vss_y
to_rail M21 1 $vss_y
set x [strip M21 0]
via1 $x [cy M21]
vwire metal2 $x [cy M21] [t start] 0.13
via1 $x [t start]
via1 [cx M21] [gate_top M21]
vwire metal2 [cx M21] [gate_top M21] [t nbias] 0.13
via1 [cx M21] [t nbias]

# PD INVERTER AND PBIAS PULL-UP
# M14 and M12 continue the mirror's n-well at its right end; M13 sits under M12.
mos pfet M14 [g MD4 x2] [expr {$top_row - 2.52}] $size(switch)
mos pfet M12 [g M14 x2] [expr {$top_row - 3.19}] $size(inv_p)
foreach inst {M14 M12} {
    tie $inst top $vdda_y
    pad_fill $inst top
    via1 [strip $inst 0] [cy $inst]
    to_rail $inst 1 $vdda_y
}
set x [strip M14 0]
vwire metal2 $x [cy M14] $pbias_y 0.13
via2 $x $pbias_y
hwire metal3 [expr {[g M6 x2] - 0.265}] $x $pbias_y 0.2

# M14's gate bar meets M12's drain over metal2
set xg [expr {[g M14 x2] + 0.3}]
gate_bar M14 bottom $xg
via1 $xg [gate_bottom M14]
hwire metal2 $xg [strip M12 0] [gate_bottom M14] 0.13

set x [strip M12 0]
pd_switch M13 $x
via1 $x [cy M13]
vwire metal2 $x [cy M13] [cy M12] 0.13
gate_up M13 [t pd]
set xg [expr {[g M12 x2] + 0.3}]
gate_bar M12 bottom $xg
via1 $xg [gate_bottom M12]
vwire metal2 $xg [t pd] [gate_bottom M12] 0.13
via1 $xg [t pd]

# TRACKS AND PD PIN
hwire metal1 8.1 $xg [t pd]
hwire metal1 [cx M23] [strip M21 0] [t start]
hwire metal1 [strip M6 4] [cx M21] [t nbias]
pin pd metal2 0 [expr {[t pd] - 1}] 2 [expr {[t pd] + 1}]
wire metal2 0 [expr {[t pd] - 0.2}] 8.1 [expr {[t pd] + 0.2}]
via1 8.1 [t pd]

finish kotrx_bias
