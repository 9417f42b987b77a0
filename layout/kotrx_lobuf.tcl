source layout/common.tcl
load kotrx_lobuf

# DEVICE SIZES
# Per generator instance. The netlist W is w times nf, summed over the instances of a device.
set size(pair)  {w 5 l 0.15 nf 2}      ;# a quarter of M1 or M2, pair dummies
set size(tail)  {w 4 l 0.3 nf 16}      ;# half of MT
set size(rl)    {w 2.85 l 2.6 nx 4}    ;# dummy, RL2, RL1, dummy
set size(rsh)   {w 5.73 l 0.52 nx 8}   ;# half of the sixteen RSH strips
set size(rt)    {w 0.35 l 28.5}
set size(cr)    {w 30 l 30}            ;# CR, CR_1
set size(cr_top) {w 30 l 15}           ;# CR_2, CR_3
set size(mr)    {w 0.9 l 0.15 nf 1}
set size(mb)    {w 1 l 1 nf 1}         ;# MB1, halves of MB0
set size(ms)    {w 6 l 0.15 nf 8}      ;# short enough to keep the bias tracks clear
set size(mi)    {w 4 l 2 nf 1}
set size(mn0)   {w 4 l 0.3 nf 1}       ;# one finger of MT
set size(mpl)   {w 4 l 1 nf 1}         ;# MP0, MP1
set size(mpw)   {w 8 l 0.5 nf 2}       ;# MP2, MPR, half of MP3, mirror dummies
set size(pull)  {w 1 l 0.15 nf 1}      ;# MUB, MUR, MDT, MPDP
set size(mpdn)  {w 0.42 l 0.15 nf 1}

# CELL FRAME
# The core column is centred on xm, and each lop part has its lon part mirrored about it.
set width 69
set height 85
set strap_top 67                       ;# top of the vdda strap; the extra loop capacitors sit above it
set xm [expr {$width / 2.0}]
set vss_y 3.5
set vdda_y 65.5
set rail_y 35.9                        ;# vss rail under the bias devices
set cap_y 34.0

proc mirror_x {x} { expr {$::width - $x} }

# SUPPLY STRAPS
pin vss metal1 0 2 $width 5
pin vdda metal1 0 [expr {$strap_top - 3}] $width $strap_top
wire metal1 0 [expr {$rail_y - 0.8}] $width [expr {$rail_y + 0.8}]
foreach x [list 0 [expr {$width - 1.6}]] {
    wire metal1 $x 2 [expr {$x + 1.6}] 62
}

# PAIR M1 M2
# The row is common-centroid and maps onto itself when mirrored with M1 and M2 exchanged.
# Drains sit on the inner strips to keep lop and lon small. lo_p on the top ring faces
# the upper lon bus as lo_n on the bottom ring faces the lower lop bus.
set pair_y 5.5
set pair_x0 [expr {$xm - (10 * ([mos_width $size(pair)] - 0.53) + 0.53) / 2}]
set yc [expr {$pair_y + 1.05 + [dict get $size(pair) w] / 2.0}]
set bus [dict create lop [expr {$yc - 1.6}] tail $yc lon [expr {$yc + 1.6}]]
unit_row {
    {PD1 dummy}
    {M2A lo_n tail lop}
    {M1A lo_p tail lon}
    {M1B lo_p tail lon}
    {M2B lo_n tail lop}
    {M1C lo_p tail lon}
    {M2C lo_n tail lop}
    {M2D lo_n tail lop}
    {M1D lo_p tail lon}
    {PD2 dummy}
} $pair_x0 $pair_y $size(pair) $bus {lo_p top lo_n bottom}
foreach inst {PD1 M2A M1A M1B M2B M1C M2C M2D M1D PD2} { tie $inst bottom $vss_y }
hwire metal2 [strip M2A 1] [strip M2D 1] [dict get $bus lop]
hwire metal2 [strip M1A 1] [strip M1D 1] [dict get $bus lon]
set gate_y(lo_p) [ring_top M1A]
set gate_y(lo_n) [ring_bottom M1A]
set lo_x [expr {$xm - 9.5}]
hwire metal2 $lo_x [expr {[g M1D x2] - 0.265}] $gate_y(lo_p)
hwire metal2 [expr {[g M2A x2] - 0.265}] [mirror_x $lo_x] $gate_y(lo_n)

# TAIL MT AND MN0
# Two halves beside the pair, joined by the tail bus through the pair's source strips.
# MN0 shares the outer guard ring of MTA, and a shorted unit mirrors it beside MTB.
set tail_x [expr {$pair_x0 - 0.6 - [mos_width $size(tail)]}]
mos nfet MTA $tail_x $pair_y $size(tail)
mos nfet MTB [mirror_x [expr {$tail_x + [mos_width $size(tail)]}]] $pair_y $size(tail)
mos nfet MN0 [expr {$tail_x + 0.53 - [mos_width $size(mn0)]}] $pair_y $size(mn0)
mos nfet MND [expr {[g MTB x2] - 0.53}] $pair_y $size(mn0)
dummy MND right
set tail_vss [expr {[strip_low MTA] + 0.75}]
set tail_g_y 11.5
foreach inst {MTA MTB} {
    for {set k 0} {$k <= 16} {incr k} {
        if {$k % 2} {
            via1 [strip $inst $k] $yc
        } else {
            via1 [strip $inst $k] $tail_vss
            vwire metal2 [strip $inst $k] $tail_vss $vss_y 0.13
            via1 [strip $inst $k] $vss_y
        }
    }
    gate_join $inst $tail_g_y
    foreach k {0 8 16} { tie $inst bottom $vss_y [strip $inst $k] }
}
hwire metal2 [strip MTA 1] [strip MTB 15] $yc

via1 [strip MN0 0] $tail_vss
vwire metal2 [strip MN0 0] $tail_vss $vss_y 0.13
via1 [strip MN0 0] $vss_y
via1 [strip MN0 1] $yc
vwire metal2 [strip MN0 1] $yc $tail_g_y 0.13
gate_join MN0 $tail_g_y
foreach inst {MN0 MND} { tie $inst bottom $vss_y }

# LOADS RL1 RL2
set rl_y [expr {[g M1A y2] + 0.5}]
part res_high_po_2p85 RL [expr {$xm - [res_width $size(rl)] / 2}] $rl_y $size(rl)
set rl_pitch [expr {[dict get $size(rl) w] + 0.48}]
foreach {j side} {0 left 3 right} {
    set x [res_x RL $j $rl_pitch 4]
    wire metal1 [expr {$x - 1.405}] [expr {[g RL y1] + 0.9}] [expr {$x + 1.405}] [expr {[g RL y2] - 0.9}]
    set xr [expr {$side eq "left" ? [g RL x1] + 0.265 : [g RL x2] - 0.265}]
    mcon $xr [cy RL]
    hwire metal1 $xr $x [cy RL] 0.145
}
foreach j {1 2} {
    set x [res_x RL $j $rl_pitch 4]
    foreach dx {-0.9 0 0.9} {
        via1 [expr {$x + $dx}] [pad_low RL]
        via1 [expr {$x + $dx}] [pad_high RL]
    }
}

# LOP AND LON
# Each runs straight up on metal3 from its pin through its drain bus to its load strip.
set lop_x [expr {$xm - 3.75}]
foreach {name x j} [list lop $lop_x 1 lon [mirror_x $lop_x] 2] {
    pin $name metal2 [expr {$x - 1}] 0 [expr {$x + 1}] 2
    vwire metal3 $x 1 [pad_low RL] 0.2
    foreach y [list 1 [dict get $bus $name] [pad_low RL]] { via2 $x $y }
    hwire metal2 $x [expr {[res_x RL $j $rl_pitch 4] + ($j == 1 ? 0.9 : -0.9)}] [pad_low RL] 0.16
}

# SENSE LOAD RSH
# Two rows of eight strips, vdda on the upper pads and top on the lower ones. A metal2
# plate over the lower row joins the top pads, and a metal1 frame joins the vdda pads.
set rsh_x [expr {$xm - [res_width $size(rsh)] / 2}]
part res_high_po_5p73 RSHA $rsh_x [expr {[g RL y2] + 0.63}] $size(rsh)
part res_high_po_5p73 RSHB $rsh_x [expr {[g RSHA y2] - 0.53}] $size(rsh)
set rsh_pitch [expr {[dict get $size(rsh) w] + 0.48}]
wire metal2 [expr {$xm - 3}] [expr {[pad_high RL] - 0.3}] [expr {$xm + 3}] [pad_low RSHA]
wire metal2 [g RSHA x1] [expr {[pad_low RSHA] - 0.4}] [g RSHA x2] [expr {[pad_low RSHB] + 0.4}]
foreach inst {RSHA RSHB} {
    for {set j 0} {$j < 8} {incr j} {
        foreach dx {-1.8 0 1.8} { via1 [expr {[res_x $inst $j $rsh_pitch 8] + $dx}] [pad_low $inst] }
    }
    hwire metal1 [expr {$rsh_x - 0.8}] [mirror_x [expr {$rsh_x - 0.8}]] [pad_high $inst] 0.3
}
foreach x [list [expr {$rsh_x - 0.8}] [mirror_x [expr {$rsh_x - 0.8}]]] {
    vwire metal1 $x [pad_high RSHA] [pad_high RSHB] 0.3
}
foreach x {12.0 20.0} {
    tie RSHB top $rail_y $x
    tie RSHB top $rail_y [mirror_x $x]
}

# vdda down the centre channel, under lo_p and lo_n
wire metal2 [expr {$xm - 1.5}] [expr {[pad_high RSHB] - 0.3}] [expr {$xm + 1.5}] [expr {$vdda_y + 0.3}]
foreach dx {-1.1 1.1} {
    via1 [expr {$xm + $dx}] [pad_high RSHB]
    via1 [expr {$xm + $dx}] $vdda_y
}

# REPLICA MR AND RT
# MR sits on the bottom edge, next to the quad it copies.
part res_high_po_0p35 RT 1.9 $pair_y $size(rt)
mos nfet_lvt MR 7.0 $pair_y $size(mr)
tie RT bottom $vss_y
hwire metal1 1.6 [cx RT] [pad_high RT]
tie MR bottom $vss_y
pad_fill MR bottom
to_rail MR 0 $vss_y

# Verticals from the bias tracks down the left side
set track [dict create tail_g 46.0 rep_d 47.0 rep_g 48.0 ib 49.0 pbias 50.0 ref_p 51.0 pd 52.0]
foreach {net x} {rep_g 4.3 rep_d 5.1 tail_g 5.9} { set down($net) $x }

via1 [cx RT] [pad_low RT]
hwire metal2 [cx RT] $down(rep_g) [pad_low RT]
vwire metal2 $down(rep_g) [pad_low RT] [t rep_g]
gate_bar MR top $down(rep_g)
via1 $down(rep_g) [gate_top MR]

set x [expr {[g MR x2] + 0.3}]
jog MR 1 $x 10.2
hwire metal2 $down(rep_d) $x 10.2
vwire metal2 $down(rep_d) 10.2 [t rep_d]

foreach side {left right} {
    set x [expr {$side eq "left" ? $down(tail_g) : [mirror_x $down(tail_g)]}]
    set inst [expr {$side eq "left" ? "MTA" : "MTB"}]
    vwire metal2 $x $tail_g_y [t tail_g]
    hwire metal2 $x [expr {[g $inst x2] - 0.265}] $tail_g_y
}

# BIAS NFETS
# MB0 is drawn as two units of MB1, one either side of it.
set x 6.6
set y [expr {$rail_y + 1.2}]
foreach {inst kind} {MB0A mb MB1 mb MB0B mb MS ms MI mi MDT pull} {
    mos nfet $inst $x $y $size($kind)
    tie $inst bottom $rail_y
    set x [expr {[g $inst x2] + 0.7}]
}
foreach inst {MB0A MB1 MB0B MDT} { to_rail $inst 0 $rail_y }

foreach inst {MB0A MB0B} {
    set x [expr {[g $inst x2] + 0.3}]
    jog $inst 1 $x [t ib]
    gate_bar $inst top $x
}
gate_to MB1 top [t ib]
jog MB1 1 [expr {[g MB1 x2] + 0.3}] [t pbias]

# MS: sources down to the rail, drains over to the MI source
set ms_vss [expr {[strip_low MS] + 0.35}]
for {set k 0} {$k <= [g MS nf]} {incr k} {
    if {$k % 2} {
        via1 [strip MS $k] [cy MI]
    } else {
        via1 [strip MS $k] $ms_vss
        vwire metal2 [strip MS $k] $ms_vss $rail_y 0.13
        via1 [strip MS $k] $rail_y
    }
}
via1 [strip MI 0] [cy MI]
hwire metal2 [strip MS 1] [strip MI 0] [cy MI]
gate_join MS [t ib]

gate_to MI top [t rep_d]
jog MI 1 [expr {[g MI x2] + 0.3}] [t ref_p]
jog MDT 1 [expr {[g MDT x2] + 0.3}] [t tail_g]
gate_to MDT top [t pd]
pad_fill MDT bottom

# BIAS PFETS
set top_row [expr {$strap_top - 4.0}]
set y [expr {$top_row - [dict get $size(mpl) w] - 2.19}]
mos pfet MP0 2.0 $y $size(mpl)
mos pfet MP1 [g MP0 x2] $y $size(mpl)
foreach inst {MP0 MP1} {
    tie $inst top $vdda_y
    to_rail $inst 0 $vdda_y
}
set x [g MP0 x2]
jog MP0 1 $x [t pbias]
gate_bar MP0 bottom $x
jog MP1 1 [g MP1 x2] [t rep_d]
gate_to MP1 bottom [t pbias]

# Sleep pull-ups and the pd inverter
# MUB and MUR share a guard ring between MP1 and the mirror row. MPDP sits under MUB,
# and the two sources go up to vdda on one metal2 strip.
set y [expr {$top_row - [dict get $size(pull) w] - 2.19}]
mos pfet MUB [expr {[g MP1 x2] + 0.88}] $y $size(pull)
mos pfet MUR [expr {[g MUB x2] - 0.53}] $y $size(pull)
mos pfet MPDP [g MUB x1] [expr {[g MUB y1] - 0.6 - [dict get $size(pull) w] - 2.19}] $size(pull)
foreach inst {MUB MUR} { tie $inst top $vdda_y }
foreach {inst k} {MUB 1 MUR 0 MPDP 1} { to_rail $inst $k $vdda_y }
foreach inst {MUB MUR MPDP} { pad_fill $inst top }
jog MUB 0 [expr {[g MUB x1] - 0.3}] [t pbias]
jog MUR 1 [expr {[g MUR x2] + 0.3}] [t ref_p]
gate_bar MUB bottom [cx MUR]
gate_to MPDP bottom [t pd]

# Inverter nfet MPDN beside the vss column, under MP0
mos nfet MPDN 2.0 [expr {[t pd] + 1.0}] $size(mpdn)
mcon [expr {[g MPDN x1] + 0.265}] [cy MPDN]
hwire metal1 1.6 [strip MPDN 0] [cy MPDN] 0.145
gate_to MPDN bottom [t pd]
pad_fill MPDN top

# pd_b from the MPDN drain up through the MPDP drain to the pull-up gates
set x [strip MPDP 0]
via1 [strip MPDN 1] [cy MPDN]
hwire metal2 [strip MPDN 1] $x [cy MPDN] 0.13
vwire metal2 $x [cy MPDN] [gate_bottom MUB] 0.13
via1 $x [cy MPDP]
via1 $x [gate_bottom MUB]

# Mirror row
set row_x [expr {[g MUR x2] + 0.88}]
set mirror_y [expr {$top_row - [dict get $size(mpw) w] - 2.19}]
set mirror_bus [row_buses $mirror_y $size(mpw) {ref_p rep_g tail_g vdda}]
unit_row {
    {MPD1 dummy}
    {MP3A ref_p tail_g vdda}
    {MP2  ref_p ref_p vdda}
    {MPR  ref_p rep_g vdda}
    {MP3B ref_p tail_g vdda}
    {MPD2 dummy}
} $row_x $mirror_y $size(mpw) $mirror_bus {ref_p bottom} pfet

# The well gaps from MP1 to the mirror row are filled, as two wells this close break
# the n-well spacing rule.
rect nwell [g MP1 x2] [g MPDP y1] $row_x [g MP1 y2]
foreach inst {MPD1 MP3A MP2 MPR MP3B MPD2} { tie $inst top $vdda_y }
foreach inst {MP3A MP2 MPR MP3B} {
    vwire metal2 [strip $inst 1] [dict get $mirror_bus vdda] $vdda_y 0.13
    via1 [strip $inst 1] $vdda_y
}
set x2 [g MPD2 x2]
hwire metal2 [expr {[g MP3A x2] - 0.265}] [expr {$x2 + 0.2}] [ring_bottom MP3A]
foreach {net x} [list ref_p [expr {$x2 + 0.2}] rep_g [expr {$x2 + 1.0}] tail_g [expr {$x2 + 1.8}]] {
    set y [dict get $mirror_bus $net]
    hwire metal2 [strip MP3A 0] $x $y
    set leg($net) $x
}
vwire metal2 $leg(ref_p) [t ref_p] [dict get $mirror_bus ref_p]
foreach net {rep_g tail_g} {
    via1 $leg($net) [dict get $mirror_bus $net]
    vwire metal1 $leg($net) [t $net] [dict get $mirror_bus $net]
    via1 $leg($net) [t $net]
}

# BIAS TRACKS
# tail_g crosses the channel on metal1, under the vdda feed.
foreach {net x1 x2} [list \
    tail_g $down(tail_g) $leg(tail_g) \
    rep_d $down(rep_d) [cx MI] \
    rep_g $down(rep_g) $leg(rep_g) \
    ib 0 [expr {[g MS x2] - 0.265}] \
    pbias [g MP0 x2] [expr {[g MB1 x2] + 0.3}] \
    ref_p [expr {[g MUR x2] + 0.3}] $leg(ref_p) \
    pd 0 [cx MDT]] {
    hwire metal2 $x1 $x2 [t $net]
}
set x [expr {$xm + 4.3}]
hwire metal1 $leg(tail_g) $x [t tail_g] 0.15
via1 $x [t tail_g]
hwire metal2 $x [mirror_x $down(tail_g)] [t tail_g]
foreach net {ib pd} {
    pin $net metal2 0 [expr {[t $net] - 0.4}] 1.5 [expr {[t $net] + 0.4}]
}

# LOOP CAPACITORS CR TO CR_3
# CR is flipped so that both bottom-plate contact rows face outwards and the top plates
# can be joined across the channel on metal4.
part cap_mim_m3_1 CR 0.2 $cap_y $size(cr)
select cell CR
sideways
select clear
part cap_mim_m3_1 CR_1 [mirror_x [g CR x2]] $cap_y $size(cr)

# CR_2 and CR_3 stand above the vdda strap, each in parallel with the capacitor below it.
set y [expr {[g CR y2] + 1.2}]
part cap_mim_m3_1 CR_2 0.2 $y $size(cr_top)
select cell CR_2
sideways
select clear
part cap_mim_m3_1 CR_3 [mirror_x [g CR_2 x2]] $y $size(cr_top)
plate_bridge CR CR_2
plate_bridge CR_1 CR_3
wire metal4 [expr {$xm - 3.5}] 48.5 [expr {$xm + 3.5}] 50.0

# Bottom plates down to the vss columns, between the contact row and the capacitor
foreach y {40.0 56.0 61.0} {
    foreach x [list 1.24 [mirror_x 1.24]] {
        via2 $x $y
        via1 $x $y
    }
}

# rep_d up to the CR top plate. The landing keeps 1.4 um below the capacitor (capm.11).
set x $down(rep_d)
set y [expr {$cap_y - 1.2}]
wire metal3 [expr {$x - 0.35}] [expr {$y - 1.3}] [expr {$x + 0.35}] $y
via2 $x [expr {$y - 0.95}]
via3 $x [expr {$y - 0.35}]
wire metal4 [expr {$x - 0.35}] [expr {$y - 0.7}] [expr {$x + 0.35}] [expr {$cap_y + 1.2}]

# LO INPUTS
# Down the channel between the capacitors and out to the ends of the gate buses
set lo_y [expr {$cap_y - 1.7}]
foreach {name xc xd} [list lo_p [expr {$xm - 0.8}] $lo_x lo_n [expr {$xm + 0.8}] [mirror_x $lo_x]] {
    pin $name metal3 [expr {$xc - 0.4}] [expr {$height - 2}] [expr {$xc + 0.4}] $height
    vwire metal3 $xc $lo_y $height 0.2
    hwire metal3 $xc $xd $lo_y 0.2
    vwire metal3 $xd $gate_y($name) $lo_y 0.2
    via2 $xd $gate_y($name)
}

finish kotrx_lobuf
