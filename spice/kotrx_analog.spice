* kotrx_analog: core, reference, LO buffer, off-core match and control buffers
.subckt kotrx_analog vdda vss rf_in lo_p lo_n if_p if_n bias_en fast if_en

* OFF-CORE MATCH
* Lumped coils with Q = 5 and the MIM DC block sit beside the drawn core.
xcdc rf_in rf_cdc sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=4 ; 5 pF, -13 ohm that Lg absorbs
xlg rf_cdc rf_gate kotrx_coil l={lg_coil}
xls rf_source vss kotrx_coil l={ls_coil}
xld vdda lna_out kotrx_coil l={ld_coil}

* SIGNAL PATH
xcore vdda vss rf_gate rf_source lna_out lop lon if_p if_n fast_a if_en_a ib_lna ib_balun ib_mixer pd kotrx_core
xlobuf vdda vss lo_p lo_n lop lon ib_lobuf pd kotrx_lobuf
xbias vdda vss pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias

* CONTROL INPUTS
* Kit buffers on vdda take the sequencer's levels. The weak pull-downs make an
* unpowered or floating sequencer read as sleep with the IF clamped.
xbuf_bias bias_en vss vss vdda vdda bias_en_a sky130_fd_sc_hd__buf_2
xbuf_fast fast vss vss vdda vdda fast_a sky130_fd_sc_hd__buf_2
xbuf_if if_en vss vss vdda vdda if_en_a sky130_fd_sc_hd__buf_2
xinv_pd bias_en_a vss vss vdda vdda pd sky130_fd_sc_hd__inv_2
xpull_bias bias_en vss vss sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
xpull_fast fast vss vss sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1
xpull_if if_en vss vss sky130_fd_pr__res_high_po W=0.35 L=200 mult=1 m=1

* DECOUPLING
xdecap vdda vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16 ; 29 pF

* WIRE ESTIMATES
cw_rf_gate rf_gate vss 20f
cw_lna_out lna_out vss 30f
cw_if_p if_p vss 25f
cw_if_n if_n vss 25f
cw_lop lop vss 20f
cw_lon lon vss 20f
.ends kotrx_analog
