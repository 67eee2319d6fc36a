rangeflip residual: zero-signal output of a channel at -3 uA of residual against a twin at +3 uA
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped}

.include $ROOT/benches/trim.inc

* The calibration balances each pedestal against its sensor with 3 uA more (the
* channel under test) or less (its twin), which is taken away as calibration
* ends at 565 ns. Both residuals then stand for two frames before frame 3, the
* one measured, so the cascode has settled on them as it would on a residual
* that stays through a train.
ibalance sensor_supply pad pwl(0 3u 565n 3u 566n 0)
ioffset sensor_supply pad -3u
.include $ROOT/benches/twin.inc
isteady_twin sensor_twin pad_twin {isteady}
ibalance_twin sensor_twin pad_twin pwl(0 -3u 565n -3u 566n 0)
ioffset_twin sensor_twin pad_twin 3u

.control
set num_threads=1
save v(vdd_src) v(hold) v(out) v(xdut.sum) v(hold_twin) v(out_twin) v(xtwin.sum)
+ i(vsensor) i(vpedgnd) i(vsensor_twin) i(vpedgnd_twin)
tran 0.1n 1392n 0 1n

* frame 3 held from 1385 ns; the change is signed for sizing C_add
meas tran hold_low find v(hold) at=1391n
meas tran hold_high find v(hold_twin) at=1391n
let change_mv = (hold_high - hold_low)*1000
let shift_mv = abs(change_mv)
echo "change_mv = $&change_mv"
echo "shift_mv = $&shift_mv"

* residuals as run: each sensor's current less its pedestal's
meas tran sensor_low find i(vsensor) at=1360n
meas tran pedestal_low find i(vpedgnd) at=1360n
meas tran sensor_high find i(vsensor_twin) at=1360n
meas tran pedestal_high find i(vpedgnd_twin) at=1360n
let residual_low_ua = (-sensor_low - pedestal_low)*1e6
let residual_high_ua = (-sensor_high - pedestal_high)*1e6
echo "residual_low_ua = $&residual_low_ua"
echo "residual_high_ua = $&residual_high_ua"

* settling of both channels at the cut and the sample
let plate = v(out) - v(xdut.sum)
let held = v(hold)
.include $ROOT/benches/settle.inc
let plate = v(out_twin) - v(xtwin.sum)
let held = v(hold_twin)
.include $ROOT/benches/settle.inc
.endc
.end
