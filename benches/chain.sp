kotrx chain: 2.440 GHz at -40 dBm to a 10 MHz IF, LO 2.430 GHz, then the IF clamped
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
