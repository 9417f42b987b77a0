kotrx_bias wake-up settling after pd falls
.include models.spice

* SUPPLY
vsup supply 0 {vdd}
rsup supply supply_r 0.2
lsup supply_r vdda 1n

* POWER DOWN RELEASED AT 100 NS
vpd pd_src 0 pwl(0 {vdd} 100n {vdd} 101n 0)
rpd pd_src pd 50

xbias vdda 0 pd ib_lna ib_balun ib_mixer ib_lobuf kotrx_bias

* BLOCK MIRRORS
* Each receiving block is a diode-connected unit NMOS with 0.5 pF of mirror gates.
vlna ib_lna load_lna 0
vbalun ib_balun load_balun 0
vmixer ib_mixer load_mixer 0
vlobuf ib_lobuf load_lobuf 0
xlna load_lna load_lna 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbalun load_balun load_balun 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmixer load_mixer load_mixer 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlobuf load_lobuf load_lobuf 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
clna load_lna 0 0.5p
cbalun load_balun 0 0.5p
cmixer load_mixer 0 0.5p
clobuf load_lobuf 0 0.5p

* RS REPLICA
* Same size as R1, so V(rs) divided by its resistance is the reference current at this corner.
vreplica replica 0 0.1
xreplica replica 0 0 sky130_fd_pr__res_high_po W=1.41 L=25 mult=1

.control
save supply pd @m.xbias.xm23.msky130_fd_pr__nfet_01v8[id] i(vsup) i(vlna) i(vbalun) i(vmixer) i(vlobuf) i(vreplica) xbias.rs xbias.start
* Gear integration, because trapezoidal ringing in the 0.5 pF currents lasts microseconds.
option method=gear
tran 1n 2u 0 1n

meas tran supply_level find v(supply) at=10n
let half = supply_level/2
let t_release = -1
meas tran t_release when v(pd)=half fall=1
meas tran idle avg i(vsup) from=50n to=99n
meas tran replica_current find i(vreplica) at=10n
meas tran v_rs avg v(xbias.rs) from=1.9u to=2u
meas tran v_start avg v(xbias.start) from=1.9u to=2u
meas tran i_start avg @m.xbias.xm23.msky130_fd_pr__nfet_01v8[id] from=1.9u to=2u
let ipd_ua = -idle*1e6
let rs_ohm = -0.1/replica_current
let iref_ua = v_rs/rs_ohm*1e6
echo "ipd_ua = $&ipd_ua"
echo "rs_ohm = $&rs_ohm"
echo "iref_ua = $&iref_ua"
let startup_na = i_start*1e9
echo "start_v = $&v_start"
echo "startup_na = $&startup_na"

* SETTLING TO 0.5 PERCENT
let settle_max_us = 0
foreach line lna balun mixer lobuf
  meas tran final avg i(v{$line}) from=1.9u to=2u
  let error = abs(i(v{$line})/final - 1)
  let t_settle = 1
  meas tran t_settle when error=0.005 cross=last
  let settle_us = (t_settle - t_release)*1e6
  let ib_ua = final*1e6
  echo "ib_{$line}_ua = $&ib_ua"
  echo "settle_{$line}_us = $&settle_us"
  if settle_us gt settle_max_us
    let settle_max_us = settle_us
  end
end
echo "settle_max_us = $&settle_max_us"
.endc
.end
