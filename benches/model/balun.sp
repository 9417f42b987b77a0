kotrx model: balun driven at lna_out, loaded by the mixer with the quad at a DC state
.include kit.spice
.include supply.spice
xbias vdda 0 0 ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
.param amp=10m

* DRIVE AT LNA_OUT
* The source rides on vdda as Ld does, so supply ripple reaches lna_out as in the chain.
vin in_s vdda dc 0 ac 1 sin(0 {amp} 2.44e9)
rin in_s lna_out 1
cw_lna_out lna_out 0 30f

* LO AT A DC STATE
vlo_p lo_p_s 0 1.3
vlo_n lo_n_s 0 0.9
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

xbalun vdda 0 lna_out bal_p bal_n ib_balun kotrx_balun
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

* IF TEST CURRENT
itest_p xmixer.cs_p 0 dc 0 ac 0
itest_n xmixer.cs_n 0 dc 0 ac 0 180

.control
* NOISE AT THE IF, REFERRED TO LNA_OUT BY STATIC_GAIN
* before any save, which would leave .noise with nothing to write
noise v(if_p, if_n) vin lin 1 2.44e9 2.44e9 1
print all > balun_noise.txt
setplot const
save lna_out bal_p bal_n if_p if_n vdda

* GAIN AT 2.44 GHZ
ac lin 1 2.44e9 2.44e9
let balun = mag(v(bal_p) - v(bal_n)) / mag(v(lna_out))
let static = mag(v(if_p) - v(if_n)) / mag(v(lna_out))
let balun_gain = balun
let static_gain = static
print balun_gain static_gain

* IF POLE
alter @vin[acmag] = 0
alter @itest_p[acmag] = 0.5m
alter @itest_n[acmag] = 0.5m
ac dec 40 1e6 2e9
let transimpedance = mag(v(if_p) - v(if_n)) / 1m
let low = transimpedance[0]
meas ac if_pole_hz when transimpedance=$&low/sqrt(2) fall=1
print if_pole_hz

* SUPPLY TO IF, EACH QUAD STATE
alter @itest_p[acmag] = 0
alter @itest_n[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 1e6 1e6
let state = mag(v(if_p) - v(if_n)) / mag(v(vdda))
let supply_a = state
print supply_a
alter vlo_p dc=0.9
alter vlo_n dc=1.3
ac lin 1 1e6 1e6
let state = mag(v(if_p) - v(if_n)) / mag(v(vdda))
let supply_b = state
print supply_b
alter vlo_p dc=1.3
alter vlo_n dc=0.9
alter @vsup[acmag] = 0
alter @vin[acmag] = 1

* COMPRESSION
set wr_singlescale
set wr_vecnames
tran 1p 10n 0 1p
let balun_out = v(bal_p) - v(bal_n)
wrdata balun_small.txt balun_out
alterparam amp=0.2
reset
tran 1p 10n 0 1p
let balun_out = v(bal_p) - v(bal_n)
wrdata balun_large.txt balun_out
.endc
.end
