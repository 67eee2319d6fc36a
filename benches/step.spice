rangeflip step: 100 nA step at the start of the flattop, gain 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n
.param isteady={iped}

.include $ROOT/benches/trim.inc

* Frame 1 (edge 0 at 565 ns) settles the channel after calibration, frame 2
* (765 ns) carries no step, and frame 3 (965 ns) takes the step at the start of
* its flattop, edge 10 at 1065 ns.
istep sensor_supply pad pwl(0 0 1065.5n 0 1066.5n {istep})

.control
set num_threads=1
save v(vdd_src) v(hold) v(out) v(pad) v(xdut.sum) i(vsupply) i(vsensor) i(vpedgnd)
+ v(xdut.xflip.sin_n) v(xdut.xflip.sd) v(xdut.xflip.rst_n) v(xdut.xflip.dsn)
+ v(xdut.xflip.a1n0) v(xdut.xflip.a2n0) v(xdut.xflip.a3n0) v(xdut.xflip.a4n0)
tran 0.1n 1192n
meas tran supply_v find v(vdd_src) at=1n
let half = supply_v/2

* held results: frame 2 from 985 ns, frame 3 from 1185 ns
meas tran hold_plain find v(hold) at=991n
meas tran hold_step find v(hold) at=1191n
let step_mv = (hold_plain - hold_step)*1000
echo "step_mv = $&step_mv"

* supply power over frame 3, sensor and pedestal currents excluded by their own returns
meas tran supply_avg avg i(vsupply) from=965.05n to=1165.05n
let power_mw = -supply_avg*supply_v*1000
echo "power_mw = $&power_mw"

.include $ROOT/benches/settle.inc

* windows as S_in makes them (its gate is active low)
meas tran base_open when v(xdut.xflip.sin_n)=$&half fall=1 td=1020n
meas tran base_close when v(xdut.xflip.sin_n)=$&half rise=1 td=1060n
meas tran sig_open when v(xdut.xflip.sin_n)=$&half fall=1 td=1120n
meas tran sig_close when v(xdut.xflip.sin_n)=$&half rise=1 td=1160n
let baseline_ns = (base_close - base_open)*1e9
let signal_ns = (sig_close - sig_open)*1e9
let window_mismatch_ps = abs(signal_ns - baseline_ns)*1000
echo "baseline_ns = $&baseline_ns"
echo "signal_ns = $&signal_ns"
echo "window_mismatch_ps = $&window_mismatch_ps"

* sub-cycle orderings made by the drivers in frame 3, each later switch minus
* the earlier one at its switch gate (S_in, S_rst, S1 and S3 gates are active low)
meas tran smp_opens when v(xdut.xflip.dsn)=$&half rise=1 td=984n
meas tran rst_closes_2 when v(xdut.xflip.rst_n)=$&half fall=1 td=984n
meas tran s3_opens when v(xdut.xflip.a3n0)=$&half rise=1 td=994n
meas tran s1_closes when v(xdut.xflip.a1n0)=$&half fall=1 td=994n
meas tran rst_opens_6 when v(xdut.xflip.rst_n)=$&half rise=1 td=1024n
meas tran in_closes_6 when v(xdut.xflip.sin_n)=$&half fall=1 td=1024n
meas tran in_opens_10 when v(xdut.xflip.sin_n)=$&half rise=1 td=1064n
meas tran dump_closes_10 when v(xdut.xflip.sd)=$&half rise=1 td=1064n
meas tran s2_opens when v(xdut.xflip.a2n0)=$&half rise=1 td=1084n
meas tran s1_opens when v(xdut.xflip.a1n0)=$&half rise=1 td=1084n
meas tran rst_closes_12 when v(xdut.xflip.rst_n)=$&half fall=1 td=1084n
meas tran rst_opens_16 when v(xdut.xflip.rst_n)=$&half rise=1 td=1124n
meas tran in_closes_16 when v(xdut.xflip.sin_n)=$&half fall=1 td=1124n
meas tran s3_closes when v(xdut.xflip.a3n0)=$&half fall=1 td=1124n
let order = vector(8)
let order[0] = rst_closes_2 - smp_opens
let order[1] = s1_closes - s3_opens
let order[2] = in_closes_6 - rst_opens_6
let order[3] = dump_closes_10 - in_opens_10
let order[4] = s1_opens - s2_opens
let order[5] = rst_closes_12 - s1_opens
let order[6] = in_closes_16 - rst_opens_16
let order[7] = s3_closes - in_closes_16
let driver_order_ps = vecmin(order)*1e12
echo "driver_order_ps = $&driver_order_ps"

* residual left by the calibration: sensor current less pedestal current
meas tran sensor_ua find i(vsensor) at=1010n
meas tran pedestal_ua find i(vpedgnd) at=1010n
let residual_ua = abs(-sensor_ua - pedestal_ua)*1e6
echo "residual_ua = $&residual_ua"
.endc
.end
