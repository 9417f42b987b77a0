kotrx core_s11: input reflection of the drawn core alone with its lumped match
.include ../spice/kotrx_coil.spice
.include ../spice/kotrx_match.spice
.include ../spice/kotrx_core.spice
.include ../build/kotrx_lna.spice
.include ../build/kotrx_balun.spice
.include ../build/kotrx_mixer.spice

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16

* BIAS CURRENTS FROM THE BENCH
* The reference gives 20 uA to each block at typical.
iib_lna vdda ib_lna 20u
iib_balun vdda ib_balun 20u
iib_mixer vdda ib_mixer 20u

* CONTROL AND LO AT A DC STATE
* The LO levels are those of the LO buffer at typical, through its load resistance.
vfast fast 0 0
vif_en if_en 0 {vdd}
vlop lop_s 0 {vdd - 0.01}
vlon lon_s 0 {vdd - 0.42}
rlop lop_s lop 250
rlon lon_s lon 250

* OFF-CORE MATCH
xcdc rf_in rf_cdc sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=4
xlg rf_cdc rf_gate kotrx_coil l={lg_coil}
xls rf_source 0 kotrx_coil l={ls_coil}
xld vdda lna_out kotrx_coil l={ld_coil}

xdut vdda 0 rf_gate rf_source lna_out lop lon if_p if_n fast if_en ib_lna ib_balun ib_mixer 0 kotrx_core

* IF LOAD
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

* RF PORT, UNIT AC EMF
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_in 50

.control
set num_threads=1
save rf_in
ac lin 40 2.402e9 2.480e9
let s11_db = db(2 * v(rf_in) - 1)
let s11_max_db = vecmax(s11_db)
print s11_max_db
.endc
.end
