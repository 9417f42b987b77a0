* kotrx_lna input match and gain, balun attached
.include models.spice

* SUPPLY AND BIAS
Vsup sup 0 {vdd}
Rsup sup sup1 0.2
Lsup sup1 vdda 1n
XCdec vdda 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=40 m=40
Iib vdda ib 20u
Vfast fast 0 0

* PORT AND MATCH
Vemf emf 0 dc 0 ac 1
Rport emf port 50
XCdc port rfin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
XLg rfin gate kotrx_coil l={lg_coil}
XLs source 0 kotrx_coil l={ls_coil}
XLd vdda out kotrx_coil l={ld_coil}

XLNA vdda 0 gate source out fast ib kotrx_lna
XBAL vdda 0 out outp outn ibb kotrx_balun
Iibb vdda ibb 20u
Cmixp outp 0 100f
Cmixn outn 0 100f

.control
set num_threads=1
op
let ild = 1000*(v(vdda) - v(out))/@r.xld.r1[resistance]
echo "lna_current_ma = $&ild"
print v(gate) v(source) v(xlna.drain) v(out) v(xlna.cascode) v(ib)

* MATCH AND GAIN
ac lin 79 2.402g 2.480g
let s11 = 2*v(port) - 1
let s11db = 20*log10(mag(s11))
meas ac s11_max_db max s11db

ac lin 1 2.44g 2.44g
let gain = 20*log10(mag(v(out))/0.5)
let bgain = 20*log10(mag(v(outp) - v(outn))/mag(v(out)))
echo "gain_db = $&gain"
echo "balun_gain_db = $&bgain"
.endc
.end
