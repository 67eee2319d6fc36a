rangeflip history: a 100 nA frame after a 20 uA frame against one after a quiet frame
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n ilarge=20u
.param isteady={iped}

.include $ROOT/benches/trim.inc

* Frame 1 settles the channel, frame 2 is quiet, frame 3 carries 100 nA, frame 4
* 20 uA and frame 5 100 nA. Each signal starts at its frame's flattop and ends as
* the next frame begins.
isignal sensor_supply pad pwl(0 0 1065.5n 0 1066.5n {istep} 1165.5n {istep} 1166.5n 0
+ 1265.5n 0 1266.5n {ilarge} 1365.5n {ilarge} 1366.5n 0 1465.5n 0 1466.5n {istep})

.control
set num_threads=1
save v(hold)
tran 0.1n 1592n
meas tran quiet find v(hold) at=991n
meas tran after_quiet find v(hold) at=1191n
meas tran large find v(hold) at=1391n
meas tran after_large find v(hold) at=1591n
let step_quiet_mv = (quiet - after_quiet)*1000
let step_after_large_mv = (quiet - after_large)*1000
let large_mv = (quiet - large)*1000
let change_pct = abs(step_after_large_mv - step_quiet_mv)/step_quiet_mv*100
echo "step_quiet_mv = $&step_quiet_mv"
echo "step_after_large_mv = $&step_after_large_mv"
echo "large_mv = $&large_mv"
echo "change_pct = $&change_pct"
.endc
.end
