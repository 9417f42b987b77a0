kotrx wake: enable to ready on the whole macro with its sequencer gates, LO static
.include ../spice/kotrx_coil.spice
.include ../spice/kotrx_match.spice
.include ../spice/kotrx_core.spice
.include ../spice/kotrx_analog.spice
.include ../spice/kotrx.spice
.include ../build/kotrx_seq.spice
.include ../build/kotrx_bias.spice
.include ../build/kotrx_lna.spice
.include ../build/kotrx_balun.spice
.include ../build/kotrx_mixer.spice
.include ../build/kotrx_lobuf.spice

* SUPPLY ORDER
* vddd_first = 0 ramps vdda at 0.1 us and vddd at 1.0 us; 1 swaps them.
.param vddd_first=0
.param vdda_ramp={0.1u + 0.9u*vddd_first}
.param vddd_ramp={1.0u - 0.9u*vddd_first}

* SUPPLIES
vsup_a sup_a 0 dc {vdd} pwl(0 0 {vdda_ramp} 0 {vdda_ramp + 0.2u} {vdd})
rsup_a sup_a sup_ar 0.2
lsup_a sup_ar vdda 1n
vsup_d sup_d 0 dc {vddd} pwl(0 0 {vddd_ramp} 0 {vddd_ramp + 0.2u} {vddd})
rsup_d sup_d sup_dr 0.2
lsup_d sup_dr vddd 1n

* REFERENCE CLOCK
* 32 MHz from 1.55 us. The 73rd and last edge comes 6 cycles after en falls.
vclk clk_s 0 pulse(0 {vddd} 1.55u 0.2n 0.2n 15.425n 31.25n 73)
rclk clk_s clk_ref 50

* RESET AND ENABLE
* Ready comes 55 cycles after en, at 3.394 us. Every bias and the IF common mode are within
* 1e-7 of their values 0.7 us later by 56 ns after ready at tt, so the final values are read
* from 3.475 to 3.575 us and en falls just after (note Run time).
vrst rst_s 0 dc 0 pwl(0 0 1.6u 0 1.6002u {vddd})
rrst rst_s rst_n 50
ven en_s 0 dc 0 pwl(0 0 1.703u 0 1.7032u {vddd} 3.6225u {vddd} 3.6227u 0)
ren en_s en 50

* LO STATIC AT EQUAL LEVELS, RF PORT QUIET
vlo lo_s 0 1.1
rlo_p lo_s lo_p 50
rlo_n lo_s lo_n 50
rrf 0 rf_in 50

xdut vdda vddd 0 rf_in lo_p lo_n if_p if_n clk_ref rst_n en ready kotrx

* IF LOAD
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

.control
* BIAS READ ACROSS LOADS
* Reference on its source resistor, LNA on the loss of Ld, balun halves and mixer on their
* loads, LO buffer on its shared load.
save vdda vddd sup_a sup_d vsup_a#branch vsup_d#branch if_p if_n ready en
save xdut.bias_en xdut.if_en xdut.xanalog.xbias.rs xdut.xanalog.xld.mid xdut.xanalog.lna_out
save xdut.xanalog.xcore.bal_p xdut.xanalog.xcore.bal_n xdut.xanalog.xlobuf.top

* VDDD FIRST, UP TO RESET
* A second analysis opens a new plot, so this run's figure is kept in a variable.
alterparam vddd_first=1
reset
tran 0.1n 1.5u 0 2n
meas tran vddd_first_a avg i(vsup_a) from=1.4u to=1.5u
let preset_vddd_first_ua = -vddd_first_a * 1e6
set preset_vddd_first_ua = $&preset_vddd_first_ua

* VDDA FIRST, WAKE AND SLEEP
alterparam vddd_first=0
reset
tran 0.1n 8.375u 0 2n
meas tran vdda_only_a avg i(vsup_a) from=0.7u to=0.9u
meas tran vdda_first_a avg i(vsup_a) from=1.4u to=1.5u
let vdda_only_ua = -vdda_only_a * 1e6
let preset_vdda_first_ua = -vdda_first_a * 1e6
let preset_ua = $preset_vddd_first_ua
if preset_vdda_first_ua gt preset_ua
  let preset_ua = preset_vdda_first_ua
end
if vdda_only_ua gt preset_ua
  let preset_ua = vdda_only_ua
end

meas tran ready_at when v(ready)=0.9 rise=1
let ready_us = (ready_at - 1.703u) * 1e6

let cm = (v(if_p) + v(if_n)) / 2
let drop_ref = v(xdut.xanalog.xbias.rs)
let drop_lna = v(xdut.xanalog.xld.mid) - v(xdut.xanalog.lna_out)
let drop_balun_cg = v(vdda) - v(xdut.xanalog.xcore.bal_p)
let drop_balun_cs = v(vdda) - v(xdut.xanalog.xcore.bal_n)
let drop_mixer = 2 * v(vdda) - v(if_p) - v(if_n)
let drop_lobuf = v(vdda) - v(xdut.xanalog.xlobuf.top)
* meas keeps 7 digits, so the common mode is compared as a deviation from its
* rounded final value to resolve microvolts.
meas tran cm_final avg cm from=3.475u to=3.575u
let cm_deviation = cm - cm_final
meas tran deviation_ready find cm_deviation at=$&ready_at
meas tran deviation_final avg cm_deviation from=3.475u to=3.575u
let if_cm_error_mv = abs(deviation_ready - deviation_final) * 1000
let bias_error_pct = 0
foreach block ref lna balun_cg balun_cs mixer lobuf
  meas tran ready_$block find drop_$block at=$&ready_at
  meas tran final_$block avg drop_$block from=3.475u to=3.575u
  let bias_error_pct_$block = abs(ready_$block - final_$block) / abs(final_$block) * 100
  if bias_error_pct_$block gt bias_error_pct
    let bias_error_pct = bias_error_pct_$block
  end
  print bias_error_pct_$block
end

meas tran if_en_fall when v(xdut.if_en)=0.9 fall=1
meas tran bias_en_fall when v(xdut.bias_en)=0.9 fall=1
let clamp_lead_ns = (bias_en_fall - if_en_fall) * 1e9

* The vdda current keeps falling for about 3 us after sleep (6.6 uA after 0.2 us,
* 0.25 uA after 3.6 us at tt), so the sleep current is read 4 us after bias_en falls.
meas tran sleep_a avg i(vsup_a) from=7.875u to=8.375u
meas tran sleep_d avg i(vsup_d) from=7.875u to=8.375u
let pd_ua = -(sleep_a + sleep_d) * 1e6

echo "preset_vddd_first_ua = $preset_vddd_first_ua"
print preset_vdda_first_ua vdda_only_ua preset_ua
print ready_us bias_error_pct if_cm_error_mv clamp_lead_ns pd_ua

* WAVEFORMS FOR THE DATASHEET
set wr_singlescale
set wr_vecnames
let en_v = v(en)
let ready_v = v(ready)
wrdata wake_curve.txt en_v ready_v drop_ref drop_lna drop_balun_cg drop_balun_cs drop_mixer drop_lobuf cm

* SETTLED SLEEP
* The operating point of the sleep state: both supplies up at their DC values, the clock
* stopped and the sequencer held in reset.
op
let pd_settled_ua = -(i(vsup_a) + i(vsup_d)) * 1e6
print pd_settled_ua
.endc
.end
