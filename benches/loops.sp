kotrx loops: the three bias loops judged closed, at the block's bias current and 20 % either side
.include ../build/kotrx_bias.spice
.include ../build/kotrx_mixer.spice
.include ../build/kotrx_lobuf.spice

* SUPPLY
vsup sup 0 {vdd}
rsup sup sup_r 0.2
lsup sup_r vdda 1n
xdecap vdda 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=16

* REFERENCE, RELEASED
vpd pd 0 0
xbias vdda 0 pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias
xlna ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbalun ib_balun ib_balun 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIAS LINES
* Each block's ib passes an ammeter. A DC source beside it moves the block's current by
* 20 % either way, an AC source injects the loop's test current and a pulse source gives
* the small step.
vmeter_mixer ib_mixer ib_m 0
ibump_mixer 0 ib_m dc 0
iac_mixer 0 ib_m dc 0 ac 0
istep_mixer 0 ib_m dc 0 pulse(0 0.4u 20n 1n 1n 1 2)
vmeter_lobuf ib_lobuf ib_l 0
ibump_lobuf 0 ib_l dc 0
iac_lobuf 0 ib_l dc 0 ac 0
istep_lobuf 0 ib_l dc 0 pulse(0 0.4u 220n 1n 1n 1 2)

* Test current into the reference's loop, at the diode that closes it. A current in
* proportion to the reference's output, fed into its source resistor, scales that
* resistor by 1 + k and so moves the reference's own current with no offset in its loop.
iac_bias 0 xbias.nbias dc 0 ac 0
fscale 0 xbias.rs vmeter_mixer 0

* MIXER WITH ITS BALUN SOURCE AND IF LOAD
rrf_p rfp 0 500
rrf_n rfn 0 500
vif_en if_en 0 {vdd}
xmixer vdda 0 rfp rfn lop lon if_p if_n if_en ib_m 0 kotrx_mixer
cif_p if_p 0 0.5p
cif_n if_n 0 0.5p
rif if_p if_n 10k

* LO BUFFER, LO STATIC AT EQUAL LEVELS
vlo lo_s 0 1.1
rlo_p lo_s lo_p 50
rlo_n lo_s lo_n 50
xlobuf vdda 0 lo_p lo_n lop lon ib_l 0 kotrx_lobuf
cw_lop lop 0 20f
cw_lon lon 0 20f

.control
set num_threads=1
save vdda vmeter_mixer#branch vmeter_lobuf#branch
save xmixer.tail xmixer.sp xmixer.sn xlobuf.top

op
let current = vmeter_mixer#branch
set nominal_mixer = $&current
let current = vmeter_lobuf#branch
set nominal_lobuf = $&current

* REFERENCE LOOP GAIN
* A current i into nbias returns through the output mirrors as i_out, so the diode carries
* G = 1 + i_out / i and the positive loop's gain is T = 1 - 1/G. The mixer's output mirror
* copies the diode's own mirror one to one.
set bias_loop_gain = 0
set bias_peaking_db = 0
foreach percent 100 80 120

  * k found by bisection to within 0.1 % of the percentage asked
  set low = -0.4
  set high = 0
  if $percent lt 100
    set low = 0
    set high = 0.6
  end
  let target = $percent / 100 * $nominal_mixer
  set target = $&target
  set scale = 0
  if $percent ne 100
    repeat 20
      let middle = ($low + $high) / 2
      set scale = $&middle
      alter @fscale[gain] = $scale
      op
      if vmeter_mixer#branch gt $target
        set low = $scale
      else
        set high = $scale
      end
    end
  end
  alter @fscale[gain] = $scale
  op
  let current_ua = vmeter_mixer#branch * 1e6
  set current_ua = $&current_ua

  alter @iac_bias[acmag] = 1
  ac dec 40 1k 10g
  alter @iac_bias[acmag] = 0
  let response = mag(vmeter_mixer#branch)
  let gain_g = 1 + real(vmeter_mixer#branch[0])
  let loop_gain = 1 - 1 / gain_g
  let peak = db(vecmax(response) / response[0])
  echo "bias_current_ua_at_$percent = $current_ua"
  echo "bias_loop_gain_at_$percent = $&loop_gain"
  echo "bias_peaking_db_at_$percent = $&peak"
  if loop_gain gt $bias_loop_gain
    set bias_loop_gain = $&loop_gain
  end
  if peak gt $bias_peaking_db
    set bias_peaking_db = $&peak
  end
end
alter @fscale[gain] = 0

* VGS/R LOOPS
* The mixer's tail current is read across its degeneration, the LO buffer's across its
* shared load.
set mixer_peaking_db = 0
set lobuf_peaking_db = 0
set mixer_overshoot_pct = 0
set lobuf_overshoot_pct = 0
foreach percent 100 80 120
  let bump = ($percent / 100 - 1) * $nominal_mixer
  alter @ibump_mixer[dc] = $&bump
  let bump = ($percent / 100 - 1) * $nominal_lobuf
  alter @ibump_lobuf[dc] = $&bump

  alter @iac_mixer[acmag] = 1
  ac dec 40 1k 10g
  alter @iac_mixer[acmag] = 0
  let tail = mag(v(xmixer.sp) + v(xmixer.sn) - 2 * v(xmixer.tail))
  let peak = db(vecmax(tail) / tail[0])
  echo "mixer_peaking_db_at_$percent = $&peak"
  if peak gt $mixer_peaking_db
    set mixer_peaking_db = $&peak
  end

  alter @iac_lobuf[acmag] = 1
  ac dec 40 1k 10g
  alter @iac_lobuf[acmag] = 0
  let tail = mag(v(vdda) - v(xlobuf.top))
  let peak = db(vecmax(tail) / tail[0])
  echo "lobuf_peaking_db_at_$percent = $&peak"
  if peak gt $lobuf_peaking_db
    set lobuf_peaking_db = $&peak
  end

  * Step response under the default trapezoidal integration
  * The mixer's step at 20 ns is read 140 to 190 ns after it, as it always was; the LO
  * buffer's, at 220 ns, from 50 ns after it, when it is within 0.03 % of its value
  * 140 ns after it at every corner (note Run time).
  tran 20p 300n 0 20p
  let mixer_tail = v(xmixer.sp) + v(xmixer.sn) - 2 * v(xmixer.tail)
  let lobuf_tail = v(vdda) - v(xlobuf.top)
  meas tran mixer_before avg mixer_tail from=5n to=19n
  meas tran mixer_after avg mixer_tail from=160n to=210n
  meas tran mixer_peak max mixer_tail from=20n to=210n
  meas tran lobuf_before avg lobuf_tail from=200n to=219n
  meas tran lobuf_after avg lobuf_tail from=270n to=300n
  meas tran lobuf_peak max lobuf_tail from=220n to=300n
  let overshoot = 100 * (mixer_peak - mixer_after) / (mixer_after - mixer_before)
  echo "mixer_overshoot_pct_at_$percent = $&overshoot"
  if overshoot gt $mixer_overshoot_pct
    set mixer_overshoot_pct = $&overshoot
  end
  let overshoot = 100 * (lobuf_peak - lobuf_after) / (lobuf_after - lobuf_before)
  echo "lobuf_overshoot_pct_at_$percent = $&overshoot"
  if overshoot gt $lobuf_overshoot_pct
    set lobuf_overshoot_pct = $&overshoot
  end
end

let current_ua = $nominal_mixer * 1e6
echo "mixer_bias_ua = $&current_ua"
let current_ua = $nominal_lobuf * 1e6
echo "lobuf_bias_ua = $&current_ua"
echo "bias_loop_gain = $bias_loop_gain"
echo "bias_peaking_db = $bias_peaking_db"
echo "mixer_peaking_db = $mixer_peaking_db"
echo "lobuf_peaking_db = $lobuf_peaking_db"
echo "mixer_overshoot_pct = $mixer_overshoot_pct"
echo "lobuf_overshoot_pct = $lobuf_overshoot_pct"
.endc
.end
