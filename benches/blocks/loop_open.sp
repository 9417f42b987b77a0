kotrx_mixer and kotrx_lobuf VGS/R loops opened at the replica's gate, loop gain and phase margin
.include models.spice
.include ../../open/kotrx_mixer.spice
.include ../../open/kotrx_lobuf.spice

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16

* REFERENCE AND THE TWO BLOCKS
vpd pd 0 0
xbias vdda 0 pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
xlna ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbalun ib_balun ib_balun 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rrf_p rfp 0 500
rrf_n rfn 0 500
vif_en if_en 0 {vdd}
xmixer vdda 0 rfp rfn lop lon if_p if_n if_en ib_mixer pd kotrx_mixer_open
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k
vlo lo_s 0 1.1
rlo_p lo_s lo_p 50
rlo_n lo_s lo_n 50
xlobuf vdda 0 lo_p lo_n lop lon ib_lobuf pd kotrx_lobuf_open

* The replica's gate is a pure capacitance, so the series source sees the loop's own
* impedances on both sides and T = -v(rep_g) / v(mr_gate).
.control
ac dec 50 100k 5g
let mixer_t = -v(xmixer.rep_g) / v(xmixer.mr_gate)
let lobuf_t = -v(xlobuf.rep_g) / v(xlobuf.mr_gate)
let mixer_db = db(mixer_t)
let lobuf_db = db(lobuf_t)
let mixer_margin = 180 + 180 / pi * cph(mixer_t)
let lobuf_margin = 180 + 180 / pi * cph(lobuf_t)
meas ac mixer_unity when mixer_db=0 fall=1
meas ac lobuf_unity when lobuf_db=0 fall=1
meas ac mixer_margin_deg find mixer_margin at=mixer_unity
meas ac lobuf_margin_deg find lobuf_margin at=lobuf_unity
let mixer_dc_db = mixer_db[0]
let lobuf_dc_db = lobuf_db[0]
let mixer_unity_mhz = mixer_unity / 1e6
let lobuf_unity_mhz = lobuf_unity / 1e6
print mixer_dc_db mixer_unity_mhz mixer_margin_deg lobuf_dc_db lobuf_unity_mhz lobuf_margin_deg
.endc
.end
