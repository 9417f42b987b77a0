kotrx clamp: the IF with if_en low against if_en high, LO running, -40 dBm at 2.440 GHz
.include analog_fixture.spice

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, EMF 6.32456 mV FOR -40 DBM AVAILABLE
vrf rf_s 0 sin(0 6.32456m 2.44e9)
rrf rf_s rf_in 50

.control
set wr_singlescale
set wr_vecnames
save if_p if_n
tran 10p 300n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if_open.txt vif
alter vif_en dc=0
tran 10p 300n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if_clamped.txt vif
.endc
.end
