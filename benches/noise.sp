kotrx noise: DSB estimate at 2.44 GHz with the quad held at each DC state
.include ../spice/kotrx_core.spice
.include ../spice/kotrx_analog.spice
.include analog_fixture.spice

* LO AT A DC STATE
vlo_p lo_p_s 0 1.3
vlo_n lo_n_s 0 0.9
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT
vrf rf_s 0 dc 0 ac 1
rrf rf_s rf_in 50

.control
noise v(if_p, if_n) vrf lin 1 2.44e9 2.44e9 1
print all > noise_a.txt
alter vlo_p dc=0.9
alter vlo_n dc=1.3
noise v(if_p, if_n) vrf lin 1 2.44e9 2.44e9 1
print all > noise_b.txt
.endc
.end
