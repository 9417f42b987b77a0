kotrx startup: reference current after a supply ramp, a pd release and a supply dip
.include ../build/kotrx_bias.spice

* SUPPLY
* 20 us ramp from 0 V, then a dip to 1.0 V for 1 us at 32 us.
vsup supply 0 pwl(0 0 20u {vdd} 32u {vdd} 32.1u 1.0 33.1u 1.0 33.2u {vdd})
rsup supply supply_r 0.2
lsup supply_r vdda 1n

* POWER DOWN FROM 26 US TO 28 US
vpd pd_src 0 pwl(0 0 26u 0 26.001u {vdd} 28u {vdd} 28.001u 0)
rpd pd_src pd 50

xbias vdda 0 pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias

* BLOCK MIRRORS
xlna ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbalun ib_balun ib_balun 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmixer ib_mixer ib_mixer 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlobuf ib_lobuf ib_lobuf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
clna ib_lna 0 0.5p
cbalun ib_balun 0 0.5p
cmixer ib_mixer 0 0.5p
clobuf ib_lobuf 0 0.5p

* RS REPLICA
vreplica replica 0 0.1
xreplica replica 0 0 sky130_fd_pr__res_high_po W=1.41 L=25 mult=1

.control
save xbias.rs i(vreplica)
option method=gear
tran 10n 36u 0 20n

meas tran replica_current find i(vreplica) at=1u
let rs_ohm = -0.1/replica_current

* REFERENCE AT THE END OF EACH CASE
let v_ramp = -1
let v_release = -1
let v_dip = -1
meas tran v_ramp find v(xbias.rs) at=25u
meas tran v_release find v(xbias.rs) at=31u
meas tran v_dip find v(xbias.rs) at=36u
meas tran v_during_dip min v(xbias.rs) from=32.2u to=33.1u
let iref_ramp_ua = v_ramp/rs_ohm*1e6
let iref_release_ua = v_release/rs_ohm*1e6
let iref_dip_ua = v_dip/rs_ohm*1e6
let iref_during_dip_ua = v_during_dip/rs_ohm*1e6
let iref_min_ua = iref_ramp_ua
if iref_release_ua lt iref_min_ua
  let iref_min_ua = iref_release_ua
end
if iref_dip_ua lt iref_min_ua
  let iref_min_ua = iref_dip_ua
end

echo "rs_ohm = $&rs_ohm"
echo "iref_ramp_ua = $&iref_ramp_ua"
echo "iref_release_ua = $&iref_release_ua"
echo "iref_dip_ua = $&iref_dip_ua"
echo "iref_during_dip_ua = $&iref_during_dip_ua"
echo "iref_min_ua = $&iref_min_ua"
.endc
.end
