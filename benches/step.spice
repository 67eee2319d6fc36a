rangeflip step: 100 nA step at the start of the flattop, gain 1
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n
.param isteady={iped}

.include $ROOT/benches/trim.inc

* Frames 1 and 2 (edge 0 at 765 and 965 ns) settle the channel after
* calibration, and frame 3 (1165 ns) takes the step at the start of its flattop,
* edge 10 at 1265 ns. A twin with the same history and no step gives the
* plain output of the same frame, since after the short calibration the
* channel can still drift from frame to frame at a 5 uA pedestal.
istep sensor_supply pad pwl(0 0 1265.5n 0 1266.5n {istep})
.include $ROOT/benches/twin.inc
isteady_twin sensor_twin pad_twin {isteady}

.control
set num_threads=1
save v(vdd_src) v(hold) v(hold_twin) v(out) v(pad) v(xdut.sum) i(vsupply) i(vsensor) i(vpedgnd)
+ v(xdut.xflip.sin_n) v(xdut.xflip.sd) v(xdut.xflip.rst_n) v(xdut.xflip.dsn)
+ v(xdut.xflip.a1n0) v(xdut.xflip.a2n0) v(xdut.xflip.a3n0)
tran 0.1n 1392n 0 1n
meas tran supply_v find v(vdd_src) at=1n
let half = supply_v/2

* frame 3 held from 1385 ns, with and without the step
meas tran hold_plain find v(hold_twin) at=1391n
meas tran hold_step find v(hold) at=1391n
let step_mv = (hold_plain - hold_step)*1000
echo "step_mv = $&step_mv"

* supply power over frame 3, sensor and pedestal currents excluded by their own returns
meas tran supply_avg avg i(vsupply) from=1165.05n to=1365.05n
let power_mw = -supply_avg*supply_v*1000
echo "power_mw = $&power_mw"

let plate = v(out) - v(xdut.sum)
let held = v(hold)
.include $ROOT/benches/settle.inc

* windows and orderings in frame 3
let edge0 = 1165e-9
let gate_in = v(xdut.xflip.sin_n)
let gate_dump = v(xdut.xflip.sd)
let gate_rst = v(xdut.xflip.rst_n)
let gate_smp = v(xdut.xflip.dsn)
let gate_s1 = v(xdut.xflip.a1n0)
let gate_s2 = v(xdut.xflip.a2n0)
let gate_s3 = v(xdut.xflip.a3n0)
.include $ROOT/benches/orderings.inc

* residual left by the calibration: sensor current less pedestal current
meas tran sensor_ua find i(vsensor) at=1210n
meas tran pedestal_ua find i(vpedgnd) at=1210n
let residual_ua = abs(-sensor_ua - pedestal_ua)*1e6
echo "residual_ua = $&residual_ua"
.endc
.end
