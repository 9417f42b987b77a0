kotrx_mixer conversion gain with kotrx_lobuf, LO 2.430 GHz, RF 2.440 GHz
.include models.spice

* SUPPLY
vsup vsrc 0 {vdd}
rsup vsrc vsup_r 0.2
lsup vsup_r vdda 1n
cdec vdda 0 20p
vmix_i vdda vdda_mix 0
vlo_i vdda vdda_lo 0

* BIAS
imix_b vdda ibm 20u
ilo_b vdda ibl 20u

* LO
vlop lo_p_src 0 sin(1.1 0.2 2.43g)
vlon lo_n_src 0 sin(1.1 -0.2 2.43g)
rlop lo_p_src lo_p 50
rlon lo_n_src lo_n 50

* RF from a balun-like source, 1 kohm per side at vdda - 0.5 V
vrfp rfp_src vdda sin(-0.5 5m 2.44g)
vrfn rfn_src vdda sin(-0.5 -5m 2.44g)
rrfp rfp_src rfp 1k
rrfn rfn_src rfn 1k

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 10k
ven if_en 0 {vdd}

xlo vdda_lo 0 lo_p lo_n lop lon ibl 0 kotrx_lobuf
xmix vdda_mix 0 rfp rfn lop lon ifp ifn if_en ibm 0 kotrx_mixer

.options method=gear reltol=1e-4
.save v(ifp) v(ifn) v(rfp) v(rfn) v(lop) v(lon) v(xmix.cs_p) v(xmix.cs_n) i(vmix_i) i(vlo_i) v(vdda) v(xlo.top)

.control
tran 2p 240n 40n

* IF and RF amplitudes over two whole IF periods
let vif=v(ifp)-v(ifn)
let vrf=v(rfp)-v(rfn)
linearize vif vrf
let tw=time-time[0]
let wif=2*pi*10e6
let wrf=2*pi*2.44e9
let aif=sqrt((2*mean(vif*cos(wif*tw)))^2+(2*mean(vif*sin(wif*tw)))^2)
let arf=sqrt((2*mean(vrf*cos(wrf*tw)))^2+(2*mean(vrf*sin(wrf*tw)))^2)
let conv_gain_db=20*log10(aif/arf)
echo "conv_gain_db = $&conv_gain_db"
setplot tran1

* quad common source over the last 20 ns
meas tran cs_p_min min v(xmix.cs_p) from=220n to=240n
meas tran cs_n_min min v(xmix.cs_n) from=220n to=240n
let quad_cs_min_v=min(cs_p_min,cs_n_min)
echo "quad_cs_min_v = $&quad_cs_min_v"

* block currents
meas tran i_mix avg i(vmix_i) from=40n to=240n
meas tran i_lo avg i(vlo_i) from=40n to=240n
let topd=v(vdda)-v(xlo.top)
meas tran top_drop avg topd from=40n to=240n
meas tran if_cm avg v(ifp) from=40n to=240n
meas tran lop_max max v(lop) from=220n to=240n
meas tran lop_min min v(lop) from=220n to=240n
let mixer_ma=i_mix*1e3
let lobuf_ma=i_lo*1e3
let lobuf_top_drop_v=top_drop
let if_cm_v=if_cm
let lo_swing_vpk_diff=lop_max-lop_min
echo "mixer_ma = $&mixer_ma"
echo "lobuf_ma = $&lobuf_ma"
echo "lobuf_top_drop_v = $&lobuf_top_drop_v"
echo "if_cm_v = $&if_cm_v"
echo "lo_swing_vpk_diff = $&lo_swing_vpk_diff"
.endc
.end
