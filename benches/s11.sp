kotrx s11: input reflection from 2.402 to 2.480 GHz, LO static
.include ../spice/kotrx_core.spice
.include ../spice/kotrx_analog.spice
.include analog_fixture.spice

* LO AT A DC STATE
vlo_p lo_p_s 0 1.3
vlo_n lo_n_s 0 0.9
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, UNIT AC EMF
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_in 50

.control
save rf_in
ac lin 40 2.402e9 2.480e9
let s11_db = db(2 * v(rf_in) - 1)
let s11_max_db = vecmax(s11_db)
print s11_max_db
set wr_singlescale
set wr_vecnames
wrdata s11_curve.txt s11_db
.endc
.end
