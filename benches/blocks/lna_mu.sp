* kotrx_lna stability, Edwards-Sinsky mu from 0.1 to 10 GHz
.include models.spice

* SUPPLY AND BIAS
Vsup sup 0 {vdd}
Rsup sup sup1 0.2
Lsup sup1 vdda 1n
XCdec vdda 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=40 m=40
Iib vdda ib 20u
Vfast fast 0 0

* TWO-PORT
* Port 2 sits behind an ideal DC block so the port leaves the drain bias alone.
V1 p1 0 dc 0 ac 1 portnum 1 z0 50
XCdc p1 rfin sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=4 m=4
XLg rfin gate kotrx_coil l={lg_coil}
XLs source 0 kotrx_coil l={ls_coil}
XLd vdda out kotrx_coil l={ld_coil}
XLNA vdda 0 gate source out fast ib kotrx_lna
Cblock out p2 1u
V2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
sp dec 100 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2)/(mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
echo "mu_min = $&mu_min"
let k = 0
let kmin = 0
let npts = length(mu)
while k < npts
  if mu[k] < mu[kmin]
    let kmin = k
  end
  let k = k + 1
end
let fmin = frequency[kmin]/1e9
echo "mu_min_freq_ghz = $&fmin"
.endc
.end
