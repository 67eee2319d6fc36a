rangeflip startup: supply ramp from 0 V with no preset node, calibration on request, then a step frame
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n
.param isteady={iped}

* Every supply, pin and bias ramps from 0 V over 1 us. The clock starts at
* 1.2 us, reset is released at 1.5 us and calibration is requested at 5 us,
* each between clock edges. The cascode's servo needs those 4 us after the
* ramp to bring the pad within a millivolt of its final level (the
* datasheet's start-up time). The sequencer's full 400-cycle calibration runs
* from vg wherever the ramp left it.
.param start_level=0 ramp_time=1u t_clock=1.2u t_release=1.5025u t_calreq=5.0025u
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* After calibration the frames resume with edge 0 at 9350.4 ns. Frame 1 settles,
* frame 2 carries no step and frame 3 takes the step at the start of its
* flattop. The step is timed from the sequencer's own edges, the same at every
* corner.
istep sensor_supply pad pwl(0 0 9850.5n 0 9851.5n {istep})

.control
set num_threads=1
save v(vdd_src) v(hold) v(cal) v(pad) i(vsensor) i(vpedgnd)
tran 0.1n 9980n 0 1n
meas tran supply_v find v(vdd_src) at=9900n
meas tran cal_start when v(cal)=0.9 rise=1
meas tran cal_end when v(cal)=0.9 fall=1
let cal_us = (cal_end - cal_start)*1e6
echo "cal_us = $&cal_us"

* frame 2 held from 9770 ns, frame 3 from 9970 ns
meas tran hold_plain find v(hold) at=9776n
meas tran hold_step find v(hold) at=9976n
let step_mv = (hold_plain - hold_step)*1000
echo "step_mv = $&step_mv"

* residual left by the calibration, and the pad's drift over the frames
meas tran sensor_ua find i(vsensor) at=9600n
meas tran pedestal_ua find i(vpedgnd) at=9600n
let residual_ua = abs(-sensor_ua - pedestal_ua)*1e6
echo "residual_ua = $&residual_ua"
meas tran pad_cal_end find v(pad) at=9360n
meas tran pad_last find v(pad) at=9970n
let pad_drift_mv = abs(pad_last - pad_cal_end)*1000
echo "pad_drift_mv = $&pad_drift_mv"
.endc
.end
