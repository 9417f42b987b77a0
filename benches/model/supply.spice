* Supply and decoupling shared by the model's block decks
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16
