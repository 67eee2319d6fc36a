rangeflip residual: zero-signal output as the residual steps from -3 to +3 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped - 3u}

.include $ROOT/benches/trim.inc

* Calibration balances the pedestal against the sensor 3 uA above this bench's
* low level, so the low and high levels are -3 and +3 uA. Frame 1 settles the
* channel, frame 2 runs at -3 uA, and the sensor steps 6 uA up at 992 ns, in
* frame 3's clear, after frame 2's sample has been taken.
iresidual sensor_supply pad pwl(0 0 992n 0 993n 6u)
ibalance sensor_supply pad pwl(0 3u 565n 3u 566n 0)

.control
set num_threads=1
save v(vdd_src) v(hold) v(out) v(xdut.sum) i(vsensor) i(vpedgnd)
tran 0.1n 1192n

meas tran hold_low find v(hold) at=991n
meas tran hold_high find v(hold) at=1191n
let shift_mv = abs(hold_high - hold_low)*1000
echo "shift_mv = $&shift_mv"

* residuals as run
meas tran sensor_low find i(vsensor) at=960n
meas tran pedestal_low find i(vpedgnd) at=960n
meas tran sensor_high find i(vsensor) at=1160n
meas tran pedestal_high find i(vpedgnd) at=1160n
let residual_low_ua = (-sensor_low - pedestal_low)*1e6
let residual_high_ua = (-sensor_high - pedestal_high)*1e6
echo "residual_low_ua = $&residual_low_ua"
echo "residual_high_ua = $&residual_high_ua"

.include $ROOT/benches/settle.inc
.endc
.end
