kotrx_mixer IF bandwidth with the quad held at a DC state
.include models.spice

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vsup_r 0.2
lsup vsup_r vdda 1n
cdec vdda 0 20p

* BIAS
imix_b vdda ibm 20u
ilo_b vdda ibl 20u

* LO held static, lop high
vlop lo_p_src 0 1.3
vlon lo_n_src 0 0.9
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* RF inputs at the balun level
vbal vbal vdda -0.5
rrfp vbal rfp 1k
rrfn vbal rfn 1k

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 10k
ven if_en 0 {vdd}

xlo vdda 0 lo_p lo_n lop lon ibl 0 kotrx_lobuf
xmix vdda 0 rfp rfn lop lon ifp ifn if_en ibm 0 kotrx_mixer

* Differential test current into the transconductor drains. It flows through the on switches into the loads.
iinp xmix.cs_p 0 dc 0 ac 0.5m
iinn xmix.cs_n 0 dc 0 ac 0.5m 180

.control
ac dec 40 1meg 2g
let zt=mag(v(ifp)-v(ifn))/1m
let z0=zt[0]
meas ac if_bw find frequency when zt=z0/sqrt(2)
let if_bw_mhz=if_bw/1e6
let zt_ohm=z0
echo "if_bw_mhz = $&if_bw_mhz"
echo "if_transimpedance_ohm = $&zt_ohm"
.endc
.end
