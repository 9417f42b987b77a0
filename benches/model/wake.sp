kotrx model: every block's bias after the reference is released, LO static, IF clamped
.include kit.spice
.include supply.spice

* RELEASE AT 0.1 US, FAST FOR 16 CYCLES, SLEEP AT 2.6 US
vpd pd_s 0 pwl(0 {vdd} 100n {vdd} 100.2n 0 2.6u 0 2.6002u {vdd})
rpd pd_s pd 50
vfast fast_s 0 pwl(0 0 100n 0 100.2n {vdd} 600n {vdd} 600.2n 0)
rfast fast_s fast 50

* PORT AND MATCH, QUIET
rrf 0 rf_in 50
.include match.spice

* LO STATIC AT EQUAL LEVELS
vlo lo_s 0 1.1
rlo_p lo_s lo_p 50
rlo_n lo_s lo_n 50

xbias vdda 0 pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
xlna vdda 0 rf_gate rf_source lna_out fast ib_lna kotrx_lna
xbalun vdda 0 lna_out bal_p bal_n ib_balun kotrx_balun
xmixer vdda 0 bal_p bal_n lop lon if_p if_n 0 ib_mixer pd kotrx_mixer
xlobuf vdda 0 lo_p lo_n lop lon ib_lobuf pd kotrx_lobuf

* IF LOAD
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

.control
save vdda if_p if_n lna_out bal_p bal_n xbias.rs xld.mid xlobuf.top
tran 0.1n 3u 0 2n

* BIAS READ ACROSS LOADS
let ref = v(xbias.rs)
let lna = v(xld.mid) - v(lna_out)
let balun_cg = v(vdda) - v(bal_p)
let balun_cs = v(vdda) - v(bal_n)
let mixer = v(vdda) - (v(if_p) + v(if_n)) / 2
let lobuf = v(vdda) - v(xlobuf.top)
set wr_singlescale
set wr_vecnames
wrdata wake_drops.txt ref lna balun_cg balun_cs mixer lobuf
.endc
.end
