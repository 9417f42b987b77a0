source layout/common.tcl

# The cell is opened before build/layout joins the search path, so that a rebuild starts
# empty instead of drawing over the last one, whose pins may have moved.
load kotrx_core
addpath build/layout

# FLOORPLAN
# LNA, balun and mixer left to right in signal order, with 10 um wiring channels.
# The balun sits 3 um up so that its outputs and the mixer inputs share one
# centre line (y = 43) and the two links are mirror images.
set x_lna 0
set x_balun 107.5
set x_mixer 199.5
set y_balun 3
set width [expr {$x_mixer + 112}]
set height 89

proc place {cell instance x y} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell child 0 0
    identify $instance
    select clear
}

place kotrx_lna xlna $x_lna 0
place kotrx_balun xbalun $x_balun $y_balun
place kotrx_mixer xmixer $x_mixer 0

# SUPPLIES
# vss straps meet across each channel; vdda straps rise to one bus along the top.
rect metal1 97.5 2 $x_balun 8
rect metal1 [expr {$x_balun + 82}] 2 $x_mixer 8
rect metal1 0 40 5 $height
rect metal1 90 40 97.5 $height
rect metal1 $x_balun 83 [expr {$x_balun + 82}] 86
pin vdda metal1 0 86 $width $height
pin vss metal1 0 2 97.5 5

# LNA TO BALUN
rect metal2 95.5 11 103.5 13
rect metal2 101.5 11 103.5 44
rect metal2 101.5 42 [expr {$x_balun + 2}] 44
pin lna_out metal2 101.5 20 103.5 22

# BALUN TO MIXER
# Mirror images about y = 43.
set x1 [expr {$x_balun + 80}]
set x2 [expr {$x_mixer + 2}]
rect metal2 $x1 53 195.5 55
rect metal2 193.5 50 195.5 55
rect metal2 193.5 50 $x2 52
rect metal2 $x1 31 195.5 33
rect metal2 193.5 31 195.5 36
rect metal2 193.5 34 $x2 36

# PORTS
pin rf_gate metal2 0 28.4 2 30.4
pin rf_source metal2 0 5.5 2 7.5
pin fast metal2 59.55 0 60.55 2
pin ib_lna metal2 62.0 0 63.0 2
pin ib_balun metal2 [expr {$x_balun + 27.4}] 0 [expr {$x_balun + 28.4}] [expr {$y_balun + 2}]
pin ib_mixer metal2 [expr {$x_mixer + 10.645}] 0 [expr {$x_mixer + 11.645}] 2
pin if_en metal2 [expr {$x_mixer + 79.4}] 0 [expr {$x_mixer + 80.4}] 2
pin pd metal2 [expr {$x_mixer + 42.5}] 0 [expr {$x_mixer + 43.5}] 2
pin if_p metal2 [expr {$width - 2}] 52 $width 54
pin if_n metal2 [expr {$width - 2}] 32 $width 34
pin lop metal2 [expr {$x_mixer + 65}] 84 [expr {$x_mixer + 67}] $height
pin lon metal2 [expr {$x_mixer + 72.5}] 84 [expr {$x_mixer + 74.5}] $height

finish kotrx_core none
