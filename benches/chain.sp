kotrx chain: 2.440 GHz at -40 dBm to a 10 MHz IF, LO 2.430 GHz
.include analog_fixture.spice

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, EMF 6.32456 mV FOR -40 dBM AVAILABLE
vrf rf_s 0 sin(0 6.32456m 2.44e9)
rrf rf_s rf_in 50

.control
set wr_singlescale
set wr_vecnames
save if_p if_n sup vsup#branch xdut.xcore.xmixer.cs_p xdut.xcore.xmixer.cs_n xdut.lop xdut.lon
tran 10p 300n 0 10p
meas tran supply_a avg i(vsup) from=100n to=300n
meas tran supply_v avg v(sup) from=100n to=300n
meas tran cs_p_min min v(xdut.xcore.xmixer.cs_p) from=260n to=300n
meas tran cs_n_min min v(xdut.xcore.xmixer.cs_n) from=260n to=300n
let lo_diff = v(xdut.lop) - v(xdut.lon)
meas tran lo_high max lo_diff from=260n to=300n
meas tran lo_low min lo_diff from=260n to=300n
let power_mw = -supply_a * supply_v * 1000
let quad_cs_min_v = min(cs_p_min, cs_n_min)
let lo_swing_v = (lo_high - lo_low) / 2
print power_mw quad_cs_min_v lo_swing_v
let vif = v(if_p) - v(if_n)
wrdata if.txt vif
.endc
.end
