kotrx psrr: vdda pin to differential IF at 1 MHz, quad at each DC state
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

.control
alter vsup ac=1
save if_p if_n vdda
ac lin 1 1e6 1e6
let state_a = db((v(if_p) - v(if_n)) / v(vdda))
set state_a_db = $&state_a
alter vlo_p dc=0.9
alter vlo_n dc=1.3
ac lin 1 1e6 1e6
let supply_to_if_db = db((v(if_p) - v(if_n)) / v(vdda))
if $state_a_db gt supply_to_if_db
  let supply_to_if_db = $state_a_db
end
echo "state_a_db = $state_a_db"
print supply_to_if_db
.endc
.end
