source layout/common.tcl
load kotrx_mixer

# MIM HELPERS
# Top plate reached from the left over a via stack on its own metal3 island at x
proc top_stack {inst x y2 y3} {
    wire metal3 [expr {$x - 0.4}] [expr {min($y2, $y3) - 0.3}] [expr {$x + 0.4}] [expr {max($y2, $y3) + 0.3}]
    via2 $x $y2
    via3 $x $y3
    wire metal4 [expr {$x - 0.4}] [expr {$y3 - 0.3}] [expr {[plate_x $inst] + 0.6}] [expr {$y3 + 0.3}]
}

# Bottom plate down to the vss strap on a metal3 tongue at x
proc plate_to_vss {inst x} {
    global vss_y
    wire metal3 $x 2.3 [expr {$x + 2}] [expr {[g $inst y1] + 0.2}]
    via2 [expr {$x + 0.5}] 2.9
    wire metal2 [expr {$x + 0.3}] 2.7 [expr {$x + 1.7}] 3.7
    via1 [expr {$x + 1.4}] $vss_y
}

# DEVICE SIZES
# Per generator instance. The netlist W is w times nf, summed over the instances of a device.
set size(quad)   {w 3.75 l 0.15 nf 4}        ;# half of Q1..Q4, quad dummies
set size(pair)   {w 8 l 0.25 nf 2}      ;# half of M1, M2, pair dummies
set size(tail)   {w 3.75 l 0.5 nf 16}   ;# MT
set size(rs)     {w 5.73 l 2.71 nx 3}   ;# RS1, RS2, three parallel strips each
set size(rl)     {w 1.41 l 3.8 nx 4}    ;# dummy, RL1, RL2, dummy
set size(cif)    {w 24 l 24}            ;# CIF1, CIF2
set size(cc)     {w 15.5 l 15.5}        ;# CCP, CCN
set size(cr)     {w 30 l 30}            ;# CR, CR_1
set size(rbias)  {w 0.69 l 6}           ;# RBP, RBN
set size(rb)     {w 0.35 l 27}
set size(rg)     {w 0.35 l 9}
set size(mb)     {w 1 l 1 nf 1}         ;# MB1, each half of MB0
set size(mr)     {w 1 l 0.15 nf 1}
set size(mi)     {w 4 l 2 nf 1}
set size(ms)     {w 8 l 0.15 nf 6}
set size(mn0)    {w 3.75 l 0.5 nf 1}    ;# one finger of MT
set size(mg)     {w 2 l 0.25 nf 1}
set size(mpl)    {w 4 l 1 nf 1}         ;# MP0, MP1
set size(mpw)    {w 16 l 0.5 nf 1}      ;# MP2, MPR, MP4, each half of MP3
set size(mpi)    {w 4 l 0.15 nf 1}
set size(mni)    {w 2 l 0.15 nf 1}
set size(mnc)    {w 5 l 0.15 nf 40}     ;# half of MNC
set size(mpc)    {w 5 l 0.35 nf 30}     ;# quarter of MPC
set size(mpu)    {w 1 l 0.15 nf 1}      ;# MUB, MUR, MPDP
set size(mdt)    {w 1 l 0.15 nf 1}
set size(mpdn)   {w 0.42 l 0.15 nf 1}

# CELL FRAME
# The height is that of the core's frame, and the capacitors and RF and IF pins sit
# symmetric about its centre line. The bias block keeps fixed coordinates, and the
# loop capacitors take a column of their own between it and the core.
set width 112
set height 86
set xm 65.905                           ;# core column centre
set vss_y 3.5                           ;# via row on the vss strap

# QUAD CONNECTIONS
# Both halves of a unit take their nets from its line here.
# unit  gate  drain  source
set quad {
    Q1  lop   ifn    cs_p
    Q2  lon   ifp    cs_p
    Q3  lon   ifn    cs_n
    Q4  lop   ifp    cs_n
}

# TAIL SOURCE MT AND ITS MIRROR MN0
# Even strips on vss, odd strips on tail. MN0 is one more finger of the same size,
# abutted on the left where tail_g arrives, and MT's gate bar runs on over it.
mos nfet MT [expr {$xm - [mos_width $size(tail)] / 2}] 6.5 $size(tail)
mos nfet MN0 [expr {[g MT x1] + 0.53 - [mos_width $size(mn0)]}] 6.5 $size(mn0)
set tail_nf [g MT nf]
set tail_last [expr {$tail_nf % 2 ? $tail_nf : $tail_nf - 1}]   ;# last tail strip
set tail_vss [expr {[strip_low MT] + 0.95}]
set tail_bus [expr {[strip_low MT] + [g MT w] - 1.6}]
for {set k 0} {$k <= $tail_nf} {incr k} {
    via1 [strip MT $k] [expr {$k % 2 ? $tail_bus : $tail_vss}]
    if {$k % 2 == 0} { via1 [strip MT $k] $vss_y }
}
wire metal2 [expr {[strip MT 0] - 0.2}] 3.0 [expr {[strip MT $tail_nf] + 0.2}] [expr {$tail_vss + 0.3}]
hwire metal2 [strip MT 1] [strip MT $tail_last] $tail_bus
set y [gate_top MT]
wire metal1 [expr {[cx MN0] - 0.23}] [expr {$y - 0.115}] [expr {[finger MT [expr {$tail_nf - 1}]] + 0.23}] [expr {$y + 0.115}]
foreach x [list [strip MT 0] [cx MT] [strip MT $tail_nf]] { tie MT bottom $vss_y $x }
tie MN0 bottom $vss_y
to_rail MN0 1 $vss_y

# DEGENERATION RS1 RS2
# RS2 keeps its height over the shorter tail, so that the pair's gate tracks still
# meet the tabs of the CCN and CCP bottom plates.
set x [expr {$xm - [res_width $size(rs)] / 2}]
part res_high_po_5p73 RS2 $x 20.5 $size(rs)
part res_high_po_5p73 RS1 $x [expr {[g RS2 y2] + 1.47}] $size(rs)
set rs_pitch [expr {[dict get $size(rs) w] + 0.48}]
foreach inst {RS2 RS1} {
    foreach y [list [pad_low $inst] [pad_high $inst]] {
        hwire metal2 [expr {[res_x $inst 0 $rs_pitch 3] - 2.4}] [expr {[res_x $inst 2 $rs_pitch 3] + 2.4}] $y
        for {set j 0} {$j < 3} {incr j} {
            foreach dx {-1.8 0 1.8} { via1 [expr {[res_x $inst $j $rs_pitch 3] + $dx}] $y }
        }
    }
}
wire metal2 [expr {$xm - 0.9}] [expr {$tail_bus - 0.2}] [expr {$xm + 0.9}] [pad_low RS2]

# PAIR M1 M2
# Units A B B A between dummies; gp on the top ring, gn on the bottom ring.
set pair_y [expr {[g RS1 y2] + 1.47}]
set pair_bus [row_buses $pair_y $size(pair) {cs_p cs_n sp sn}]
set pair_width [expr {6 * [mos_width $size(pair)] - 5 * 0.53}]
unit_row {
    {MD1 dummy}
    {M1A gp cs_p sp}
    {M2A gn cs_n sn}
    {M2B gn cs_n sn}
    {M1B gp cs_p sp}
    {MD2 dummy}
} [expr {$xm - $pair_width / 2}] $pair_y $size(pair) $pair_bus {gp top gn bottom}
set pair_x1 [g MD1 x1]
set pair_x2 [g MD2 x2]
dict for {net y} $pair_bus { hwire metal2 $pair_x1 $pair_x2 $y }

# QUAD Q1..Q4
# Two rows A B C D over D C B A share their middle guard ring, which carries lop.
set row1 {{QD1 dummy}}
set row2 {{QD3 dummy}}
foreach {unit gate drain source} $quad {
    lappend row1 [list ${unit}A $gate $drain $source]
    set row2 [linsert $row2 1 [list ${unit}B $gate $drain $source]]
}
lappend row1 {QD2 dummy}
lappend row2 {QD4 dummy}
set quad_width [expr {6 * [mos_width $size(quad)] - 5 * 0.53}]
set quad_x0 [expr {$xm - $quad_width / 2}]
set row1_y [expr {[g MD1 y2] + 1.8 + 2 * (5 - [dict get $size(quad) w])}]    ;# rows end where 5 um units did, clear of the clamp buses at the spines
set row2_y [expr {$row1_y + [dict get $size(quad) w] + 2.1 - 0.53}]
set row1_bus [row_buses $row1_y $size(quad) {ifn ifp cs_p cs_n}]
set row2_bus [row_buses $row2_y $size(quad) {ifn ifp cs_p cs_n}]
unit_row $row1 $quad_x0 $row1_y $size(quad) $row1_bus {lop top lon bottom} nfet_lvt
unit_row $row2 $quad_x0 $row2_y $size(quad) $row2_bus {lop bottom lon top} nfet_lvt
set quad_x2 [g QD2 x2]
set ifn_spine 77.5
set ifp_spine 78.3
set enb_spine 79.1
set en_spine 79.9
foreach buses [list $row1_bus $row2_bus] {
    dict for {net y} $buses {
        set x2 [dict get [dict create ifn $ifn_spine ifp $ifp_spine cs_p $quad_x2 cs_n $quad_x2] $net]
        hwire metal2 $quad_x0 $x2 $y
        if {$net in {ifn ifp}} { via1 $x2 $y }
    }
}
set lon_x 73.5
set lop_x 66.0
hwire metal2 $quad_x0 $lon_x [ring_bottom Q1A]
hwire metal2 $quad_x0 $lon_x [ring_top Q1B]
hwire metal2 $quad_x0 $quad_x2 [ring_top Q1A]

# LOADS RL1 RL2
# Strips: dummy, RL1, RL2, dummy.
part res_high_po_1p41 RL [expr {$xm - [res_width $size(rl)] / 2}] [expr {[g QD4 y2] + 1.83}] $size(rl)
set rl_pitch [expr {[dict get $size(rl) w] + 0.48}]
if {[g RL y2] + 3.0 > $height} { error "the core column does not fit under the vdda strap" }
set vdda_y [expr {$height - 1.5}]
set top_row [expr {$height - 4.0}]     ;# top of the p-channel devices
foreach j {1 2} {
    set x [res_x RL $j $rl_pitch 4]
    wire metal1 [expr {$x - 0.6}] [expr {[pad_high RL] - 0.9}] [expr {$x + 0.6}] [expr {$height - 2.8}]
}
foreach {j side} {0 left 3 right} {
    set x [res_x RL $j $rl_pitch 4]
    wire metal1 [expr {$x - 0.6}] [expr {[g RL y1] + 0.9}] [expr {$x + 0.6}] [expr {[g RL y2] - 0.9}]
    set xr [expr {$side eq "left" ? [g RL x1] + 0.265 : [g RL x2] - 0.265}]
    mcon $xr [cy RL]
    hwire metal1 $xr $x [cy RL] 0.145
}
foreach {j spine dy} [list 1 $ifp_spine -0.4 2 $ifn_spine 0.5] {
    set x [res_x RL $j $rl_pitch 4]
    set y [expr {[pad_low RL] + $dy}]
    via1 $x $y
    hwire metal2 $x $spine $y
    via1 $spine $y
}

# SUPPLY STRAPS
pin vss metal1 0 2 $width 5
pin vdda metal1 0 [expr {$height - 3}] $width $height

# CORE VERTICALS ON METAL3
# net  x  bus crossings
foreach {net x ys} [list \
    tail 63.0 [list [pad_low RS2] [pad_low RS1]] \
    sn   71.0 [list [pad_high RS2] [dict get $pair_bus sn]] \
    sp   68.3 [list [pad_high RS1] [dict get $pair_bus sp]] \
    cs_p 61.31 [list [dict get $pair_bus cs_p] [dict get $row1_bus cs_p] [dict get $row2_bus cs_p]] \
    cs_n 62.5 [list [dict get $pair_bus cs_n] [dict get $row1_bus cs_n] [dict get $row2_bus cs_n]] \
    lop  $lop_x [list [ring_top Q1A] [expr {$height - 2.55}]] \
    lon  $lon_x [list [ring_bottom Q1A] [ring_top Q1B] [expr {$height - 2.55}]]] {
    vwire metal3 $x [lindex $ys 0] [lindex $ys end] 0.2
    foreach y $ys { via2 $x $y }
}
foreach {name x} [list lop $lop_x lon $lon_x] {
    wire metal2 [expr {$x - 1}] [expr {$height - 2.8}] [expr {$x + 1}] [expr {$height - 2}]
    pin $name metal2 [expr {$x - 1}] [expr {$height - 2}] [expr {$x + 1}] $height
}

# BIAS RESISTORS
part res_high_po_0p35 RB 3.8 6.5 $size(rb)
part res_high_po_0p35 RG 6.41 6.5 $size(rg)
part res_high_po_0p69 RBN 3.9 40.0 $size(rbias)
part res_high_po_0p69 RBP 3.9 [g RBN y2] $size(rbias)

# Horizontal metal2 tracks of the bias loop, and of the power-down inputs under the pfets
set track [dict create ib 17.0 pbias 18.0 rep_s 19.0 tail_g 17.8 rep_d 20.6 \
    rep_g [pad_high RB] gn [ring_bottom M1A] ref_p 43.0 gp [ring_top M1A] rf_b [g RBN y2] \
    pd 75.0 pd_b 76.0]

foreach inst {RB RG} {
    wire metal1 [expr {[cx $inst] - 0.125}] $vss_y [expr {[cx $inst] + 0.125}] [pad_low $inst]
    mcon [cx $inst] [ring_bottom $inst]
}
via1 [cx RB] [t rep_g]
wire metal1 [expr {[cx RG] - 0.125}] [expr {[t rep_s] - 0.16}] [expr {[cx RG] + 0.125}] [pad_high RG]
via1 [cx RG] [t rep_s]

set x [cx RBN]
wire metal1 [expr {$x - 0.13}] [expr {[t gn] - 0.16}] [expr {$x + 0.13}] [pad_low RBN]
via1 $x [t gn]
wire metal1 [expr {$x - 0.2}] [pad_high RBN] [expr {$x + 0.2}] [pad_low RBP]
via1 $x [t rf_b]
wire metal1 3.3 [expr {[pad_high RBP] - 0.2}] $x [expr {[pad_high RBP] + 0.2}]
vwire metal1 3.45 [t gp] [pad_high RBP]
via1 3.45 [t gp]

# BIAS NFETS
# Drains leave over metal2 to a metal1 riser right of the device. MB0 is two units
# of MB1's size, one on each side of it.
set x 9.02
foreach {inst key gap} {MB0A mb 0.6 MB1 mb 0.6 MB0B mb 0.6 MS ms 0.6 MI mi 0.6 MR mr 1.2 \
        MG mg 0.5 MDT mdt 0.6 MPDN mpdn 0} {
    mos nfet $inst $x 6.5 $size($key)
    set x [expr {[g $inst x2] + $gap}]
}
foreach inst {MB0A MB1 MB0B MS MI MR MG MDT MPDN} { tie $inst bottom $vss_y }
foreach inst {MR MG MDT MPDN} { pad_fill $inst bottom }
foreach inst {MB0A MB1 MB0B MR MDT MPDN} { to_rail $inst 0 $vss_y }

foreach inst {MB0A MB0B} {
    set x [expr {[g $inst x2] + 0.3}]
    jog $inst 1 $x [t ib]
    gate_bar $inst top $x
}
gate_to MB1 top [t ib]
jog MB1 1 [expr {[g MB1 x2] + 0.3}] [t pbias]

# MS: vss on the even strips, en_s on a bus above the rail vias
set en_s_y [expr {[cy MS] + 2.0}]
set riser [expr {[g MS x2] + 0.3}]
for {set k 0} {$k <= [g MS nf]} {incr k} {
    if {$k % 2} { via1 [strip MS $k] $en_s_y } else { to_rail MS $k $vss_y }
}
hwire metal2 [strip MS 1] $riser $en_s_y 0.13
via1 $riser $en_s_y
gate_tie MS top
vwire metal2 [expr {[g MS x2] - 0.265}] [ring_top MS] [t ib] 0.13
jog MI 0 $riser ""
vwire metal1 $riser [cy MI] $en_s_y
jog MI 1 [expr {[g MI x2] + 0.3}] [t ref_p]
gate_to MI top [t rep_d]
jog MR 1 [expr {[g MR x2] + 0.3}] [t rep_d]
gate_to MR top [t rep_g]
set x [expr {[g MG x1] - 0.3}]
jog MG 0 $x [t rf_b]
gate_bar MG top $x
jog MG 1 [expr {[g MG x2] + 0.3}] [t rep_s]
set x [expr {[g MN0 x1] - 0.3}]
jog MN0 0 $x [t tail_g]
gate_bar MN0 top $x
jog MDT 1 [expr {[g MDT x2] + 0.3}] [t tail_g]

# ib pin
set x [strip MB0A 1]
wire metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 2
vwire metal2 $x 1 [cy MB0A] 0.13
pin ib metal2 [expr {$x - 0.5}] 0 [expr {$x + 0.5}] 2

# POWER-DOWN INPUT
# pd reaches the MDT and MPDN gates on a low track, then rises on metal1 to the MPDP
# gate under the pfets; MPDN's drain rises beside it to the pd_b track.
set pd_x 43.0
set pd_low 11.0
foreach inst {MDT MPDN} { gate_to $inst top $pd_low }
hwire metal2 [cx MDT] $pd_x $pd_low
vwire metal2 $pd_x 1 $pd_low 0.13
via1 $pd_x $pd_low
vwire metal1 $pd_x $pd_low [t pd]
via1 $pd_x [t pd]
wire metal2 [expr {$pd_x - 0.5}] 0 [expr {$pd_x + 0.5}] 2
pin pd metal2 [expr {$pd_x - 0.5}] 0 [expr {$pd_x + 0.5}] 2
set pd_b_x [expr {[g MPDN x2] + 0.3}]
jog MPDN 1 $pd_b_x [t pd_b]

# BIAS PFETS
# Abutted in one n-well; every drain leaves over the right guard ring.
set x 3.8
foreach {inst key} {MP0 mpl MP1 mpl MP2 mpw MPR mpw MP3A mpw MP3B mpw MP4 mpw \
        MUR mpu MUB mpu MPDP mpu} {
    set height_p [expr {[dict get $size($key) w] + 2.19}]
    mos pfet $inst $x [expr {$top_row - $height_p}] $size($key)
    tie $inst top $vdda_y
    to_rail $inst 0 $vdda_y
    set x [g $inst x2]
}
foreach {inst drain gate} {MP0 pbias pbias MP1 rep_d pbias MP2 ref_p ref_p MPR rep_g ref_p \
        MP3A tail_g ref_p MP3B tail_g ref_p MP4 rf_b ref_p MUR ref_p pd_b MPDP pd_b pd} {
    set x [g $inst x2]
    jog $inst 1 $x [t $drain]
    if {$drain eq $gate} {
        gate_bar $inst bottom $x
    } else {
        gate_to $inst bottom [t $gate]
    }
}
foreach inst {MUR MUB MPDP} { pad_fill $inst top }
gate_to MUB bottom [t pd_b]

# MUB's drain crosses the vdda risers of the row on metal3 to the MP0 diode.
set y [expr {[t pd_b] + 1.0}]
jog MUB 1 [g MUB x2] $y
foreach x [list [g MP0 x2] [g MUB x2]] { via2 $x $y }
via1 [g MP0 x2] $y
hwire metal3 [g MP0 x2] [g MUB x2] $y

# BIAS TRACKS
foreach {net x1 x2} [list \
    ib [expr {[g MB0A x2] + 0.3}] [expr {[g MS x2] - 0.265}] \
    pbias [g MP0 x2] [expr {[g MB1 x2] + 0.3}] \
    rep_s [cx RG] [expr {[g MG x2] + 0.3}] \
    tail_g [g MP3A x2] [expr {[g MN0 x1] - 0.3}] \
    rep_d [g MP1 x2] [expr {[g MR x2] + 0.3}] \
    rep_g [cx RB] [cx MR] \
    ref_p [g MP2 x2] [expr {max([g MI x2] + 0.3, [g MUR x2])}] \
    rf_b [cx RBN] [expr {[g MG x1] - 0.3}] \
    gn [cx RBN] [expr {[g M2B x2] - 0.265}] \
    gp 3.45 [expr {[g M1B x2] - 0.265}] \
    pd [cx MPDP] $pd_x \
    pd_b [cx MUR] $pd_b_x] {
    hwire metal2 $x1 $x2 [t $net]
}

# INPUT AND LOOP CAPACITORS
set yc [expr {$height / 2.0}]
part cap_mim_m3_1 CCN 4.5 [expr {$yc - 18.4}] $size(cc)
part cap_mim_m3_1 CCP 4.5 [expr {$yc + 2.5}] $size(cc)
foreach {inst name y} [list CCP rfp [expr {$yc + 8}] CCN rfn [expr {$yc - 8}]] {
    pin $name metal2 0 [expr {$y - 1}] 2 [expr {$y + 1}]
    wire metal2 0 [expr {$y - 0.4}] 2.85 [expr {$y + 0.4}]
    top_stack $inst 2.6 $y [expr {$y + 0.9}]
}

# CR and CR_1 stack in parallel, 1.2 um clear of the CCN and CCP plate stubs (capm.2b)
part cap_mim_m3_1 CR 24.3 3.4 $size(cr)
part cap_mim_m3_1 CR_1 24.3 [expr {[g CR y2] + 2}] $size(cr)
top_stack CR 22.7 [t rep_d] 18.4
plate_bridge CR CR_1
plate_to_vss CR 40.0

# Bottom plates of CCP to gp, CCN to gn
wire metal3 21.7 [expr {[t gp] - 0.45}] 22.9 [expr {[t gp] + 0.45}]
via2 22.6 [t gp]
set y [g CCN y2]
wire metal3 21.5 [expr {$y - 1.5}] 23.1 $y
wire metal3 22.3 [expr {$y - 1.5}] 23.1 [expr {max($y, [t gn] + 0.335)}]
via2 22.7 [t gn]

# IF SPINES
foreach x [list $ifn_spine $ifp_spine $enb_spine $en_spine] {
    vwire metal1 $x 6.5 [expr {$height - 4.5}]
}

# CLAMP
# MNC in two rows and MPC in four, abutted under the IF capacitors with their gates
# on the shared guard rings. Alternate rows swap ifp and ifn between the even and odd
# strips, so that both outputs carry the same diffusion.
set clamp_x 81.0
proc clamp_row {type inst y size even gate} {
    global clamp_x ifp_spine ifn_spine
    mos $type $inst $clamp_x $y $size
    set odd [expr {$even eq "ifp" ? "ifn" : "ifp"}]
    set bus [dict create $even [expr {[cy $inst] - 1.3}] $odd [expr {[cy $inst] + 1.3}]]
    for {set k 0} {$k <= [g $inst nf]} {incr k} {
        via1 [strip $inst $k] [dict get $bus [expr {$k % 2 ? $odd : $even}]]
    }
    set spine [dict create ifp $ifp_spine ifn $ifn_spine]
    dict for {net bus_y} $bus {
        hwire metal2 [dict get $spine $net] [strip $inst [g $inst nf]] $bus_y
        via1 [dict get $spine $net] $bus_y
    }
    gate_tie $inst $gate

    # The 0.35 um pfets have a gate contact at both ends of every finger, so the top
    # bar is carried over finger 0 too, or its pad is left below the metal1 area.
    set yt [gate_top $inst]
    wire metal1 [expr {[finger $inst 0] - 0.145}] [expr {$yt - 0.115}] [finger $inst 1] [expr {$yt + 0.115}]
}
set y 6.5
foreach {inst even gate} {MNC1 ifp top MNC2 ifn bottom} {
    clamp_row nfet_lvt $inst $y $size(mnc) $even $gate
    set y [expr {[g $inst y2] - 0.53}]
}
set y [expr {$top_row - 4 * ([dict get $size(mpc) w] + 2.19) + 3 * 0.53}]
foreach {inst even gate} {MPC1 ifp top MPC2 ifn bottom MPC3 ifp top MPC4 ifn bottom} {
    clamp_row pfet_lvt $inst $y $size(mpc) $even $gate
    set y [expr {[g $inst y2] - 0.53}]
}
foreach {inst side rail} [list MNC1 bottom $vss_y MPC4 top $vdda_y] {
    set nf [g $inst nf]
    foreach k [list 0 [expr {$nf / 2}] $nf] { tie $inst $side $rail [strip $inst $k] }
}

# Gate inverter beside the clamp rows, its output on the MNC gate bus
mos nfet MNI [expr {[g MNC1 x2] + 0.6}] 6.5 $size(mni)
mos pfet MPI [g MPC4 x2] [expr {$top_row - [dict get $size(mpi) w] - 2.19}] $size(mpi)
tie MNI bottom $vss_y
tie MPI top $vdda_y
pad_fill MNI bottom
pad_fill MPI top
to_rail MNI 1 $vss_y
to_rail MPI 1 $vdda_y
set x [expr {[g MNI x1] - 0.3}]
jog MNI 0 $x [ring_top MNC1]
hwire metal2 $enb_spine $x [ring_top MNC1]
via1 $enb_spine [ring_top MNC1]
jog MPI 0 $enb_spine ""
set y [expr {[ring_top MNC1] - 1.1}]
gate_to MNI top $y
hwire metal2 $en_spine [cx MNI] $y
via1 $en_spine $y
gate_to MPI bottom [ring_top MPC3]
hwire metal2 $en_spine [cx MPI] [ring_top MPC3]
hwire metal2 $en_spine [expr {[g MPC1 x2] - 0.265}] [ring_top MPC1]
foreach inst {MPC1 MPC3} { via1 $en_spine [ring_top $inst] }

wire metal2 [expr {$en_spine - 0.5}] 0 [expr {$en_spine + 0.5}] 2
vwire metal2 $en_spine 1 6.5 0.13
via1 $en_spine 6.5
pin if_en metal2 [expr {$en_spine - 0.5}] 0 [expr {$en_spine + 0.5}] 2

# IF CAPACITORS AND PINS
part cap_mim_m3_1 CIF1 82.0 [expr {$yc + 1}] $size(cif)
part cap_mim_m3_1 CIF2 82.0 [expr {$yc - 25.4}] $size(cif)
foreach {inst spine y dy} [list CIF1 $ifp_spine [expr {$yc + 7}] 0.9 CIF2 $ifn_spine [expr {$yc - 7}] -0.9] {
    via1 $spine $y
    hwire metal2 $spine 80.4 $y 0.14
    top_stack $inst 80.4 $y [expr {$y + $dy}]
}
wire metal3 94.0 [expr {[g CIF2 y2] - 0.2}] 96.0 [expr {[g CIF1 y1] + 0.2}]
plate_to_vss CIF2 94.0
foreach {name spine y} [list ifp $ifp_spine [expr {$yc + 10}] ifn $ifn_spine [expr {$yc - 10}]] {
    via1 $spine $y
    hwire metal2 $spine [expr {$width - 1}] $y
    pin $name metal2 [expr {$width - 2}] [expr {$y - 1}] $width [expr {$y + 1}]
}

finish kotrx_mixer
