kotrx model: LNA from the 50 ohm port, loaded by the balun
.include kit.spice
.include supply.spice
xbias vdda 0 0 ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
.param emf=6.32456m

* PORT AND MATCH
vrf rf_s 0 dc 0 ac 1 sin(0 {emf} 2.44e9)
rrf rf_s rf_in 50
.include match.spice
cw_rf_gate rf_gate 0 20f
cw_lna_out lna_out 0 30f

xlna vdda 0 rf_gate rf_source lna_out 0 ib_lna kotrx_lna
xbalun vdda 0 lna_out bal_p bal_n ib_balun kotrx_balun

.control
* NOISE AT LNA_OUT
* before any save, which would leave .noise with nothing to write
noise v(lna_out) vrf lin 1 2.44e9 2.44e9 1
print all > lna_noise.txt
setplot const

* BAND
save lna_out
ac lin 201 1e9 5e9
let lna = mag(v(lna_out)) / 0.5
meas ac lna_peak max lna
meas ac lna_peak_hz max_at lna
let half = lna_peak / sqrt(2)
meas ac lna_low_hz when lna=half rise=1
meas ac lna_high_hz when lna=half fall=last
meas ac lna_gain find lna at=2.44e9
print lna_peak lna_peak_hz lna_low_hz lna_high_hz lna_gain

* COMPRESSION
* The tone is read over the last ten RF periods, from 7.9 ns, where the small drive is
* within 0.002 dB and the large one within 0.03 dB of its reading from 15.9 ns at every
* corner (note Run time).
set wr_singlescale
set wr_vecnames
tran 2p 12n 0 2p
wrdata lna_small.txt v(lna_out)
alterparam emf=0.1
reset
tran 2p 12n 0 2p
wrdata lna_large.txt v(lna_out)
.endc
.end
