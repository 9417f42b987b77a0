kotrx ifbw: mixer output pole into the IF load, quad held at a DC state
.include ../spice/kotrx_core.spice
.include ../spice/kotrx_analog.spice
.include analog_fixture.spice

* LO AT A DC STATE
vlo_p lo_p_s 0 1.3
vlo_n lo_n_s 0 0.9
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, QUIET
vrf rf_s 0 0
rrf rf_s rf_in 50

* TEST CURRENT
* A differential AC current into the transconductor drains passes the on switches into the loads.
itest_p xdut.xcore.xmixer.cs_p 0 dc 0 ac 0.5m
itest_n xdut.xcore.xmixer.cs_n 0 dc 0 ac 0.5m 180

.control
save if_p if_n
ac dec 40 1meg 2g
let transimpedance = mag(v(if_p) - v(if_n)) / 1m
let low = transimpedance[0]
meas ac if_corner when transimpedance=$&low/sqrt(2) fall=1
let if_bw_mhz = if_corner / 1e6
print if_bw_mhz
.endc
.end
