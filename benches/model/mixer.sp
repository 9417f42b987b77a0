kotrx model: mixer with its LO buffer, driven differentially at the balun outputs
.include kit.spice
.include supply.spice
xbias vdda 0 0 ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
.param amp=5m

* RF AT THE MIXER INPUT
* The balun's outputs sit about 0.4 V below vdda; the mixer couples them through MIMs.
vcm cm vdda -0.4
vrf_p rf_p_s cm sin(0 {amp} 2.44e9)
vrf_n rf_n_s cm sin(0 {-amp} 2.44e9)
rrf_p rf_p_s bal_p 1
rrf_n rf_n_s bal_n 1

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

xmixer vdda 0 bal_p bal_n lop lon if_p if_n vdda ib_mixer 0 kotrx_mixer
xlobuf vdda 0 lo_p lo_n lop lon ib_lobuf 0 kotrx_lobuf
cw_lop lop 0 20f
cw_lon lon 0 20f

* IF LOAD
cw_if_p if_p 0 25f
cw_if_n if_n 0 25f
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

* WINDOW
* One IF period from 20 ns after the operating point; the mixer's gain has settled to
* 0.002 dB by 15 ns at every corner (note Run time). The model bench runs this deck at
* the small drive and a copy of it at the large drive, side by side.
.control
set wr_singlescale
set wr_vecnames
save if_p if_n bal_p bal_n
tran 10p 120n 0 10p
let if_out = v(if_p) - v(if_n)
let rf_in = v(bal_p) - v(bal_n)
wrdata mixer_small_if.txt if_out
wrdata mixer_small_rf.txt rf_in
.endc
.end
