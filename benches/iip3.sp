kotrx iip3: two tones at 2.440 and 2.445 GHz, LO 2.430 GHz
.include ../spice/kotrx_core.spice
.include ../spice/kotrx_analog.spice
.include analog_fixture.spice

* LO, 0.4 V PEAK DIFFERENTIAL AT 1.1 V
vlo_p lo_p_s 0 sin(1.1 0.2 2.43e9)
vlo_n lo_n_s 0 sin(1.1 -0.2 2.43e9)
rlo_p lo_p_s lo_p 50
rlo_n lo_n_s lo_n 50

* RF PORT, TWO TONES OF -35 DBM AVAILABLE EACH
vrf rf_a rf_b sin(0 11.2468m 2.440e9)
vrf2 rf_b 0 sin(0 11.2468m 2.445e9)
rrf rf_a rf_in 50

* WINDOW
* One period of the 5 MHz tone spacing, 200 ns, from 20 ns after the operating point. With
* 10 ns the lowest IF pole (ss_hot) has not settled and IIP3 reads 0.64 dB low (note Run time).
.control
set wr_singlescale
set wr_vecnames
save if_p if_n
tran 10p 220n 0 10p
let vif = v(if_p) - v(if_n)
wrdata if.txt vif
.endc
.end
