* kotrx: analog macro and its wake-up sequencer
.subckt kotrx vdda vddd vss rf_in lo_p lo_n if_p if_n clk_ref rst_n en ready
xanalog vdda vss rf_in lo_p lo_n if_p if_n bias_en fast if_en kotrx_analog
xseq vddd vss clk_ref rst_n en bias_en fast if_en ready kotrx_seq

* VDDD DECOUPLING
* The series resistor is about sqrt(L/C) for 1 nH of package, so the supply does
* not ring at every clock edge. Eight 5.73 um strips make the 13 ohm.
xdecap_d vddd decap_d sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=4
xdamp_d decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_1 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_2 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_3 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_4 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_5 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_6 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
xdamp_d_7 decap_d vss vss sky130_fd_pr__res_high_po W=5.73 L=0.56 mult=1 m=1
.ends kotrx
