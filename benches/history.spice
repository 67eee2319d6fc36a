rangeflip history: memory of a 20 uA frame, against a twin channel that saw a quiet frame
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n ilarge=20u
.param isteady={iped}
.csparam large_ratio = {ilarge/istep}

.include $ROOT/benches/trim.inc

* The channel under test and its twin run on the same sequencer. Frame 1
* settles both. In frame 2 the channel under test takes 20 uA and its twin
* nothing, and in frame 3 both take 100 nA. Whatever the twin's frame 3 does
* not share is memory of the large frame, and drift cancels.
* Each signal starts at its frame's flattop and ends as the next frame begins.
isignal sensor_supply pad pwl(0 0 1065.5n 0 1066.5n {ilarge} 1165.5n {ilarge} 1166.5n 0
+ 1265.5n 0 1266.5n {istep})

.include $ROOT/benches/twin.inc
isteady_twin sensor_twin pad_twin {isteady}
isignal_twin sensor_twin pad_twin pwl(0 0 1265.5n 0 1266.5n {istep})

.control
set num_threads=1
save v(hold) v(hold_twin)
tran 0.1n 1392n 0 1n

* frame 2 held from 1185 ns, frame 3 from 1385 ns
meas tran large find v(hold) at=1191n
meas tran quiet find v(hold_twin) at=1191n
meas tran after_large find v(hold) at=1391n
meas tran after_quiet find v(hold_twin) at=1391n
let step_quiet_mv = (quiet - after_quiet)*1000
let step_after_large_mv = (quiet - after_large)*1000
let large_mv = (quiet - large)*1000
let memory_mv = abs(after_large - after_quiet)*1000
let linearity_pct = abs(large_mv/(step_quiet_mv*large_ratio) - 1)*100
echo "step_quiet_mv = $&step_quiet_mv"
echo "step_after_large_mv = $&step_after_large_mv"
echo "large_mv = $&large_mv"
echo "memory_mv = $&memory_mv"
echo "linearity_pct = $&linearity_pct"
.endc
.end
