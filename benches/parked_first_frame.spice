rangeflip parked_first_frame: a 100 nA step in the first frame after a calibration from a parked channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=5u cstray=5p istep=100n
.param isteady={iped}

* The channel starts at its operating point in the clear, as after a long
* park, with the hold wherever its switch's leakage leaves it. cal_req is high
* through reset, so the sequencer calibrates before any frame: cal rises at
* 65 ns and falls at 4065 ns, and the first frame after the clear that follows
* has its edge 0 at 4255 ns. That frame takes the step at the start of its
* flattop. The step stays on, so frame 3 gives the zero level.
.param t_calreq=1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p
istep sensor_supply pad pwl(0 0 4355.5n 0 4356.5n {istep})

.control
set num_threads=1
save v(hold)
tran 0.1n 4882n 0 1n

* frame 1 held from 4475 ns, frame 3 from 4875 ns
meas tran hold_first find v(hold) at=4481n
meas tran hold_zero find v(hold) at=4881n
let step_mv = (hold_zero - hold_first)*1000
echo "step_mv = $&step_mv"
.endc
.end
