* Analog top with its supply, control levels and IF load, shared by the benches. Each bench
* includes the analog level first: the chain the metered one, the others the plain one.
.include ../spice/kotrx_coil.spice
.include ../spice/kotrx_match.spice
.include ../build/kotrx_bias.spice
.include ../build/kotrx_lna.spice
.include ../build/kotrx_balun.spice
.include ../build/kotrx_mixer.spice
.include ../build/kotrx_lobuf.spice

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n

* CONTROL, SEQUENCER LEVELS
vctl ctl 0 {vddd}
vif_en if_en_s 0 {vddd}
rbias_en ctl bias_en 50
rfast 0 fast 50
rif_en if_en_s if_en 50

xdut vdda 0 rf_in lo_p lo_n if_p if_n bias_en fast if_en kotrx_analog

* IF LOAD
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k
