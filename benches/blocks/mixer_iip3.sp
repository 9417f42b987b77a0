kotrx_mixer two-tone IIP3, RF 2.440 and 2.445 GHz, LO 2.430 GHz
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

* RF TONES
* Each tone is 50 mV peak differential, about 24 dB below the intercept, so the IM3 terms sit well above the numerical floor.
vrfp1 rfp_src rfp_mid sin(0 25m 2.440g)
vrfp2 rfp_mid vbal sin(0 25m 2.445g)
vrfn1 rfn_src rfn_mid sin(0 -25m 2.440g)
vrfn2 rfn_mid vbal sin(0 -25m 2.445g)
vbal vbal vdda -0.5
rrfp rfp_src rfp 1k
rrfn rfn_src rfn 1k

* IF LOAD
cifp ifp 0 0.5p
cifn ifn 0 0.5p
rif ifp ifn 10k
ven if_en 0 {vdd}

xlo vdda_lo 0 lo_p lo_n lop lon ibl 0 kotrx_lobuf
xmix vdda_mix 0 rfp rfn lop lon ifp ifn if_en ibm 0 kotrx_mixer

.options method=gear reltol=1e-4 abstol=1e-12 vntol=1e-7
.save v(ifp) v(ifn) v(rfp) v(rfn)

.control
tran 2p 240n 40n

* tones over one 5 MHz period
let vif=v(ifp)-v(ifn)
let vrf=v(rfp)-v(rfn)
linearize vif vrf
let tw=time-time[0]
let w=2*pi*5e6
let a5=sqrt((2*mean(vif*cos(1*w*tw)))^2+(2*mean(vif*sin(1*w*tw)))^2)
let a10=sqrt((2*mean(vif*cos(2*w*tw)))^2+(2*mean(vif*sin(2*w*tw)))^2)
let a15=sqrt((2*mean(vif*cos(3*w*tw)))^2+(2*mean(vif*sin(3*w*tw)))^2)
let a20=sqrt((2*mean(vif*cos(4*w*tw)))^2+(2*mean(vif*sin(4*w*tw)))^2)
let w1=2*pi*2.440e9
let w2=2*pi*2.445e9
let r1=sqrt((2*mean(vrf*cos(w1*tw)))^2+(2*mean(vrf*sin(w1*tw)))^2)
let r2=sqrt((2*mean(vrf*cos(w2*tw)))^2+(2*mean(vrf*sin(w2*tw)))^2)
let fund=(a10+a15)/2
let im3=(a5+a20)/2
let ain=(r1+r2)/2
let mixer_iip3_vpk=ain*sqrt(fund/im3)
let mixer_gain_db=20*log10(fund/ain)
let im3_dbc=20*log10(im3/fund)
echo "mixer_iip3_vpk = $&mixer_iip3_vpk"
echo "mixer_gain_db = $&mixer_gain_db"
echo "im3_dbc = $&im3_dbc"
.endc
.end
