rangeflip cal: calibration of the whole channel from power-up, vg starting at 0 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped}

* cal_req rises in frame 1 and is served at frame 2's clear, 275 ns; frames resume near 4.5 us
.param vgset=0 t_calreq=150n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

.control
set num_threads=1
save v(out) v(cal) v(xdut.xpedestal.vg) i(vsensor) i(vpedgnd)
tran 0.1n 4.8u 0 1n
meas tran cal_end when v(cal)=0.5 fall=1
let cal_us = cal_end*1e6
echo "cal_us = $&cal_us"
meas tran sensor_end find i(vsensor) at=4.75u
meas tran pedestal_end find i(vpedgnd) at=4.75u
let residual_cal_ua = abs(-sensor_end - pedestal_end)*1e6
echo "residual_cal_ua = $&residual_cal_ua"
meas tran vg_end find v(xdut.xpedestal.vg) at=4.75u
echo "vg_v = $&vg_end"
.endc
.end
