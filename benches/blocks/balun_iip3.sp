* kotrx_balun input IIP3, two tones at 2.440 and 2.445 GHz
.include models.spice

* SUPPLY AND BIAS
Vsup sup 0 {vdd}
Rsup sup sup1 0.2
Lsup sup1 vdda 1n
XCdec vdda 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=40 m=40
Iib vdda ib 20u

* TWO TONES FROM THE LNA SIDE
.param amp=50m
Vtone1 src1 0 dc 0 ac 1 sin(0 {amp} 2.440g)
Vtone2 src src1 dc {vdd} sin(0 {amp} 2.445g)
Rsrc src in 50

XDUT vdda 0 in outp outn ib kotrx_balun
Cmixp outp 0 100f
Cmixn outn 0 100f
Iprobe 0 outp dc 0 ac 0

.control
set num_threads=1
op
print v(in) v(outp) v(outn) v(xdut.x) v(xdut.ng) v(ib) v(xdut.gcs) v(xdut.nr)
print -i(Vsup)

* BALANCE AND OUTPUT RESISTANCE
ac lin 1 2.44g 2.44g
let ratio = v(outp)/v(outn)
let phase_error = 180 - abs(180/pi*cph(ratio))
let amp_ratio = 20*log10(mag(ratio))
let gain_ac = 20*log10(mag((v(outp)-v(outn))/v(in)))
echo "balun_phase_error_deg = $&phase_error"
echo "balun_amp_ratio_db = $&amp_ratio"
echo "balun_gain_db = $&gain_ac"
alter Vtone1 ac = 0
alter Iprobe ac = 1
ac lin 1 1meg 1meg
let rout = mag(v(outp))
echo "balun_rout_ohm = $&rout"
alter Iprobe ac = 0
alter Vtone1 ac = 1
save v(in) v(outp) v(outn)
tran 2p 230n 30n
linearize v(in) v(outp) v(outn)
let vdiff = v(outp) - v(outn)
let vin = v(in)
let npts = length(time) - 1
let t = time[0,npts-1]

* single-bin DFT over the 200 ns window (5 MHz base)
let tone = vector(4)
let ftone = vector(4)
let ftone[0] = 2.435g
let ftone[1] = 2.440g
let ftone[2] = 2.445g
let ftone[3] = 2.450g
let k = 0
while k < 4
  let w = 2*pi*ftone[k]
  let cpart = mean(vdiff[0,npts-1]*cos(w*t))
  let spart = mean(vdiff[0,npts-1]*sin(w*t))
  let tone[k] = 2*sqrt(cpart^2 + spart^2)
  let k = k + 1
end
let win = 2*pi*2.440g
let ain = 2*sqrt(mean(vin[0,npts-1]*cos(win*t))^2 + mean(vin[0,npts-1]*sin(win*t))^2)
let fund = tone[1]
let im3 = tone[0]
if tone[3] > tone[0]
  let im3 = tone[3]
end
let gain = 20*log10(fund/ain)
let iip3 = ain*sqrt(fund/im3)
echo "balun_iip3_vpk = $&iip3"
echo "balun_tone_gain_db = $&gain"
print ain tone
.endc
.end
