kotrx_seq gate netlist, wake, sleep and reset without a clock
.include models.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param period=31.25n

* SUPPLY
* The decoupling stands in for the macro's own and damps the 1 nH lead, which
* otherwise rings at every clock edge and multiplies the time steps.
vsup supply 0 {vdd}
rsup supply supply_r 0.2
lsup supply_r vddd 1n
cdec vddd decap 100p
rdec decap 0 1

* CLOCK, STOPPED AFTER 124 PULSES
vclk clk_src 0 pulse(0 {vdd} 5n 0.2n 0.2n {period/2-0.2n} {period} 124)
rclk clk_src clk_ref 50

* RESET AND ENABLE
vrst rst_src 0 pwl(0 0 50n 0 51n {vdd} 4000n {vdd} 4001n 0 4020n 0 4021n {vdd})
rrst rst_src rst_n 50
ven en_src 0 pwl(0 0 110n 0 111n {vdd} 1900n {vdd} 1901n 0 2100n 0 2101n {vdd})
ren en_src en 50

xseq vddd 0 clk_ref rst_n en bias_en fast if_en ready kotrx_seq

* OUTPUT LOADS
xload_bias bias_en 0 0 vddd vddd bias_en_buf sky130_fd_sc_hd__buf_1
xload_fast fast 0 0 vddd vddd fast_buf sky130_fd_sc_hd__buf_1
xload_ifen if_en 0 0 vddd vddd if_en_buf sky130_fd_sc_hd__buf_1
xload_ready ready 0 0 vddd vddd ready_buf sky130_fd_sc_hd__buf_1

.control
save supply en rst_n clk_ref bias_en fast if_en ready vddd
tran 1n 4100n 0 2n
let period = 31.25e-9
meas tran supply_level find v(supply) at=10n
let half = supply_level/2

* A failed meas leaves its sentinel, so a missing edge prints a negative count.
let t_en = 0
let t_bias = -1
let t_fast = -1
let t_ifen = -1
let t_ready = -1
let t_en_off = 0
let t_ifen_off = -1
let t_ready_off = -1
let t_bias_off = -1
let last_clock = 1

* WAKE
meas tran t_en when v(en)=half rise=1
meas tran t_bias when v(bias_en)=half rise=1
meas tran t_fast when v(fast)=half fall=1
meas tran t_ifen when v(if_en)=half rise=1
meas tran t_ready when v(ready)=half rise=1
let ready_cycles = (t_ready - t_en)/period
let fast_cycles = (t_fast - t_bias)/period
let ifen_to_ready_cycles = (t_ready - t_ifen)/period

* SLEEP ORDER
meas tran t_en_off when v(en)=half fall=1
meas tran t_ifen_off when v(if_en)=half fall=1
meas tran t_ready_off when v(ready)=half fall=1
meas tran t_bias_off when v(bias_en)=half fall=1
let ifen_off_cycles = (t_ifen_off - t_en_off)/period
let ready_off_cycles = (t_ready_off - t_en_off)/period
let bias_off_cycles = (t_bias_off - t_en_off)/period

* RESET WITHOUT CLOCK
meas tran last_clock when v(clk_ref)=half rise=last
meas tran high_bias find v(bias_en) at=3950n
meas tran high_ifen find v(if_en) at=3950n
meas tran high_ready find v(ready) at=3950n
meas tran low_bias find v(bias_en) at=4090n
meas tran low_fast find v(fast) at=4090n
meas tran low_ifen find v(if_en) at=4090n
meas tran low_ready find v(ready) at=4090n
meas tran vddd_min min v(vddd)
let awake = high_bias gt 0.9*supply_level & high_ifen gt 0.9*supply_level & high_ready gt 0.9*supply_level
let asleep = low_bias lt 0.1*supply_level & low_fast lt 0.1*supply_level & low_ifen lt 0.1*supply_level & low_ready lt 0.1*supply_level
let rst_ok = awake & asleep & last_clock lt 3950e-9

echo "ready_cycles = $&ready_cycles"
echo "fast_cycles = $&fast_cycles"
echo "ifen_to_ready_cycles = $&ifen_to_ready_cycles"
echo "ifen_off_cycles = $&ifen_off_cycles"
echo "ready_off_cycles = $&ready_off_cycles"
echo "bias_off_cycles = $&bias_off_cycles"
echo "rst_ok = $&rst_ok"
echo "vddd_min = $&vddd_min"
.endc
.end
