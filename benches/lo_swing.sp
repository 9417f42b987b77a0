kotrx lo_swing: LO buffer alone into the mixer's quad, LO 2.430 GHz at 0.4 V peak differential
.include ../build/kotrx_mixer.spice
.include ../build/kotrx_lobuf.spice

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16

* BIAS CURRENTS FROM THE BENCH
* The reference gives 20 uA to each block at typical.
iib_lobuf vdda ib_lobuf 20u
iib_mixer vdda ib_mixer 20u

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

xlobuf vdda 0 lo_p lo_n lop lon ib_lobuf 0 kotrx_lobuf
cw_lop lop 0 20f
cw_lon lon 0 20f

* MIXER AS THE LOAD, RF QUIET, IF LOADED
rrf_p rf_p 0 500
rrf_n rf_n 0 500
vif_en if_en 0 {vdd}
xmixer vdda 0 rf_p rf_n lop lon if_p if_n if_en ib_mixer 0 kotrx_mixer
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

* WINDOW
* The swing and the common source are read over 20 to 30 ns, 24 LO periods; both are within
* 0.1 mV of their 50 to 60 ns values at every corner (note Run time).
.control
set num_threads=1
save lop lon xmixer.cs_p xmixer.cs_n
tran 5p 30n 0 5p
let lo_diff = v(lop) - v(lon)
meas tran lo_high max lo_diff from=20n to=30n
meas tran lo_low min lo_diff from=20n to=30n
meas tran cs_p_min min v(xmixer.cs_p) from=20n to=30n
meas tran cs_n_min min v(xmixer.cs_n) from=20n to=30n
let lo_swing_v = (lo_high - lo_low) / 2
let quad_cs_min_v = min(cs_p_min, cs_n_min)
print lo_swing_v quad_cs_min_v
.endc
.end
