rangeflip first_frame: a 100 nA step in the first frame after the sequencer's own calibration
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n
.param isteady={iped}

* cal_req rises in a frame and is served at the next clear, 275 ns, by the
* full 400-cycle build. cal falls at 4275 ns, and the first frame after the
* clear that follows has its edge 0 at 4465 ns. That frame takes the step at
* the start of its flattop. The step stays on, so frame 3 gives the zero level.
.param t_calreq=150n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p
istep sensor_supply pad pwl(0 0 4565.5n 0 4566.5n {istep})

.control
set num_threads=1
save v(hold)
tran 0.1n 5092n 0 1n

* frame 1 held from 4685 ns, frame 3 from 5085 ns
meas tran hold_first find v(hold) at=4691n
meas tran hold_zero find v(hold) at=5091n
let step_mv = (hold_zero - hold_first)*1000
echo "step_mv = $&step_mv"
.endc
.end
