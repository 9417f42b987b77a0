kotrx chain: 2.440 GHz at -40 dBm to a 10 MHz IF, LO 2.430 GHz, then the IF clamped
* The analog level with a 0 V ammeter in each block's feed. The other benches include the
* plain level, because the ammeters slow a transient by about 14 %.
.include ../build/kotrx_metered.spice
.include analog_fixture.spice

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, EMF 6.32456 mV FOR -40 DBM AVAILABLE
vrf rf_s 0 sin(0 6.32456m 2.44e9)
rrf rf_s rf_in 50

* WINDOW
* The RF, the LO and the IF all have whole periods in 100 ns, so one IF period is a
* complete Fourier window. Every figure is read over the IF period from 20 ns after the
* operating point; the gain has settled to 0.005 dB by 15 ns at every corner (note Run time).
.control
set wr_singlescale
set wr_vecnames

* RECEIVING, IF_EN HIGH
save if_p if_n sup vsup#branch xdut.xcore.xmixer.cs_p xdut.xcore.xmixer.cs_n xdut.lop xdut.lon
save v.xdut.xcore.vfeed_lna#branch v.xdut.vfeed_lna_load#branch v.xdut.xcore.vfeed_balun#branch
save v.xdut.xcore.vfeed_mixer#branch v.xdut.vfeed_lobuf#branch v.xdut.vfeed_bias#branch
save v.xdut.vline_ib_lna#branch v.xdut.vline_ib_balun#branch
save v.xdut.vline_ib_mixer#branch v.xdut.vline_ib_lobuf#branch
tran 10p 120n 0 10p
meas tran supply_a avg i(vsup) from=20n to=120n
meas tran supply_v avg v(sup) from=20n to=120n
meas tran cs_p_min min v(xdut.xcore.xmixer.cs_p) from=20n to=120n
meas tran cs_n_min min v(xdut.xcore.xmixer.cs_n) from=20n to=120n
let lo_diff = v(xdut.lop) - v(xdut.lon)
meas tran lo_high max lo_diff from=20n to=120n
meas tran lo_low min lo_diff from=20n to=120n
let power_mw = -supply_a * supply_v * 1000
let quad_cs_min_v = min(cs_p_min, cs_n_min)
let lo_swing_v = (lo_high - lo_low) / 2
print power_mw quad_cs_min_v lo_swing_v

* CURRENTS
* Each block's vdda feed, the LNA's with its load coil, and the reference's four outputs.
* The control cells draw only leakage.
meas tran feed_lna avg i(v.xdut.xcore.vfeed_lna) from=20n to=120n
meas tran feed_lna_load avg i(v.xdut.vfeed_lna_load) from=20n to=120n
meas tran feed_balun avg i(v.xdut.xcore.vfeed_balun) from=20n to=120n
meas tran feed_mixer avg i(v.xdut.xcore.vfeed_mixer) from=20n to=120n
meas tran feed_lobuf avg i(v.xdut.vfeed_lobuf) from=20n to=120n
meas tran feed_bias avg i(v.xdut.vfeed_bias) from=20n to=120n
meas tran line_lna avg i(v.xdut.vline_ib_lna) from=20n to=120n
meas tran line_balun avg i(v.xdut.vline_ib_balun) from=20n to=120n
meas tran line_mixer avg i(v.xdut.vline_ib_mixer) from=20n to=120n
meas tran line_lobuf avg i(v.xdut.vline_ib_lobuf) from=20n to=120n
let lna_ma = (feed_lna + feed_lna_load) * 1000
let balun_ma = feed_balun * 1000
let mixer_ma = feed_mixer * 1000
let lobuf_ma = feed_lobuf * 1000
let bias_ma = feed_bias * 1000
let supply_ma = -supply_a * 1000
let iref_ua = (line_lna + line_balun + line_mixer + line_lobuf) / 4 * 1e6
print lna_ma balun_ma mixer_ma lobuf_ma bias_ma supply_ma iref_ua
let vif = v(if_p) - v(if_n)
wrdata if.txt vif

* CLAMPED, IF_EN LOW
* The one more run that the clamp row needs. The model bench compares its own chain run
* in the receiving state alone, and sets open_only.
if $?open_only
  echo "chain: the clamped run is left out (open_only)"
else
  alter vif_en dc=0
  tran 10p 120n 0 10p
  let vif = v(if_p) - v(if_n)
  wrdata if_clamped.txt vif
end
.endc
.end
