* rangeflip calibration and hold run, shared by calhold and calhold_off
* The deck that includes it sets vgset, where vg starts.

.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped}

* cal_req rises in frame 1 and is served at frame 2's clear, 275 ns. Mode 00,
* given during calibration, parks the sequencer in the clear as the clear after
* calibration ends, near 4.5 us, and the clock stops at 4.6 us, after 460
* cycles. The hold runs to 605 us at a 0.5 us maximum step.
.param t_calreq=150n t_park=1u clock_cycles=460

.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p


.control
set num_threads=1
save v(vdd_src) v(out) v(cal) v(xdut.xpedestal.vg) i(vsensor) i(vpedgnd)
tran 0.1n 605u 0 0.5u

meas tran supply_v find v(vdd_src) at=1n
meas tran cal_end when v(cal)=0.5 fall=1
let cal_us = cal_end*1e6
echo "cal_us = $&cal_us"

* residual right after calibration, and after the hold: pedestal return against the sensor current
meas tran sensor_cal find i(vsensor) at=4.5u
meas tran pedestal_cal find i(vpedgnd) at=4.5u
let residual_cal_ua = abs(-sensor_cal - pedestal_cal)*1e6
echo "residual_cal_ua = $&residual_cal_ua"
meas tran sensor_end find i(vsensor) at=604u
meas tran pedestal_end find i(vpedgnd) at=604u
let residual_ua = abs(-sensor_end - pedestal_end)*1e6
echo "residual_ua = $&residual_ua"

* droop of vg over the hold
meas tran vg_cal find v(xdut.xpedestal.vg) at=4.5u
meas tran vg_end find v(xdut.xpedestal.vg) at=604u
let droop_mv = abs(vg_end - vg_cal)*1000
echo "droop_mv = $&droop_mv"

* the output must stay clear of both rails through the hold
meas tran out_low min v(out) from=4.5u to=605u
meas tran out_high max v(out) from=4.5u to=605u
let margin = vector(2)
let margin[0] = out_low
let margin[1] = supply_v - out_high
let out_margin_v = vecmin(margin)
echo "out_margin_v = $&out_margin_v"
.endc
