kotrx stability: Edwards-Sinsky mu of the LNA two-port with its coils, 0.1 to 10 GHz
.include ../spice/kotrx_coil.spice
.include ../spice/kotrx_match.spice
.include ../build/kotrx_lna.spice

* SUPPLY AND BIAS
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16
iib vdda ib 20u
vfast fast 0 0

* TWO-PORT
* Port 2 sits behind a bench DC block so that the port leaves the drain bias alone.
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
xcdc p1 rf_cdc sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=4
xlg rf_cdc gate kotrx_coil l={lg_coil}
xls source 0 kotrx_coil l={ls_coil}
xld vdda out kotrx_coil l={ld_coil}
xlna vdda 0 gate source out fast ib kotrx_lna
cblock out p2 1u
v2 p2 0 dc 0 ac 0 portnum 2 z0 50

.control
sp dec 100 0.1g 10g
let delta = S_1_1*S_2_2 - S_1_2*S_2_1
let mu = (1 - mag(S_1_1)^2) / (mag(S_2_2 - conj(S_1_1)*delta) + mag(S_1_2*S_2_1))
let mu_min = vecmin(mu)
print mu_min
.endc
.end
