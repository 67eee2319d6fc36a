rangeflip residual_settled: zero-signal output change from -3 to +3 uA, first frame and settled
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped - 3u}

* signoff runs every bench at this tolerance, so the deck sets it for make targets too
.option reltol=1e-4

.include $ROOT/benches/trim.inc

* The same stimulus as residual.spice: -3 uA in frame 2, a 6 uA step at 992 ns.
* Frame 3 begins its baseline 33 ns after the step, while the cascode is still
* recovering, and frame 5 begins it 433 ns after. Frame 5's change is the flip
* network's own shift, the one C_add is sized to null.
iresidual sensor_supply pad pwl(0 0 992n 0 993n 6u)
ibalance sensor_supply pad pwl(0 3u 565n 3u 566n 0)

.control
set num_threads=1
save v(vdd_src) v(hold) i(vsensor) i(vpedgnd)
tran 0.1n 1592n

* held results of frames 2, 3 and 5
meas tran hold_low find v(hold) at=991n
meas tran hold_first find v(hold) at=1191n
meas tran hold_settled find v(hold) at=1591n
let first_change_mv = (hold_first - hold_low)*1000
let settled_change_mv = (hold_settled - hold_low)*1000
let settled_shift_mv = abs(settled_change_mv)
echo "first_change_mv = $&first_change_mv"
echo "settled_change_mv = $&settled_change_mv"
echo "settled_shift_mv = $&settled_shift_mv"

* residuals as run
meas tran sensor_low find i(vsensor) at=960n
meas tran pedestal_low find i(vpedgnd) at=960n
meas tran sensor_high find i(vsensor) at=1560n
meas tran pedestal_high find i(vpedgnd) at=1560n
let residual_low_ua = (-sensor_low - pedestal_low)*1e6
let residual_high_ua = (-sensor_high - pedestal_high)*1e6
echo "residual_low_ua = $&residual_low_ua"
echo "residual_high_ua = $&residual_high_ua"
.endc
.end
