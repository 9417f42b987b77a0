* kotrx_lna noise figure at 2.44 GHz, port to balun differential output
.include models.spice

* SUPPLY AND BIAS
Vsup sup 0 {vdd}
Rsup sup sup1 0.2
Lsup sup1 vdda 1n
XCdec vdda 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=40 m=40
Iib vdda ib 20u
Iibb vdda ibb 20u
Vfast fast 0 0

* PORT, MATCH, LNA AND BALUN
Vemf emf 0 dc 0 ac 1
Rport emf port 50 noisy=0
XCdc port rfin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
XLg rfin gate kotrx_coil l={lg_coil}
XLs source 0 kotrx_coil l={ls_coil}
XLd vdda out kotrx_coil l={ld_coil}
XLNA vdda 0 gate source out fast ib kotrx_lna
XBAL vdda 0 out outp outn ibb kotrx_balun
Cmixp outp 0 100f
Cmixn outn 0 100f

.control
set num_threads=1
noise v(outp,outn) Vemf lin 1 2.44g 2.44g
setplot noise1
* port resistor is noiseless, so F = 1 + circuit noise over 4kTR at 290 K
let nsource = 4*1.380649e-23*290*50
let nf = 10*log10(1 + inoise_spectrum^2/nsource)
echo "nf_db = $&nf"
.endc
.end
