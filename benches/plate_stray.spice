rangeflip plate_stray: C_add against a stray of its own size planted on plate B, and against a second C_add
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped}

.include $ROOT/benches/trim.inc

* Three channels on one sequencer, each left with +3 uA of residual after its
* calibration as the residual bench's twin is: as built, with a 2 x 2 MIM
* (C_add's own size) from plate B of the gain-1 slice to ground, and with a
* second 2 x 2 MIM across C_add. A stray on plate B adds a charge in proportion
* to the flipped baseline, and C_add takes away the same charge for its own
* size, so the second C_add moves the output as far as the planted stray, the
* other way.
.subckt stray_channel hold code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
ibias vdd ibias 10u
rbias_source vdd ibias 10meg
vsensor sensor_supply 0 {vdd - 0.28}
vpedgnd vssp 0 0
xch pad hold out ibias code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel
isteady sensor_supply pad {isteady}
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}
ibalance sensor_supply pad pwl(0 -3u 565n -3u 566n 0)
ioffset sensor_supply pad 3u
xadc_load hold 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ends

* as built
ibalance sensor_supply pad pwl(0 -3u 565n -3u 566n 0)
ioffset sensor_supply pad 3u

* plate B stray planted
xplanted hold_planted code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal stray_channel
xstray xplanted.xch.xflip.pb0 0 sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

* C_add doubled
xdoubled hold_doubled code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal stray_channel
xcadd xdoubled.xch.xflip.ca xdoubled.xch.xflip.cb sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1

.ic v(xplanted.xch.xpedestal.vg)={vgset} v(xplanted.xch.xinverting.ni)={0.55*vdd}
.ic v(xdoubled.xch.xpedestal.vg)={vgset} v(xdoubled.xch.xinverting.ni)={0.55*vdd}

.control
set num_threads=1
save v(hold) v(hold_planted) v(hold_doubled)
tran 0.1n 1392n 0 1n

* frame 3 held from 1385 ns; the residual lifts each output by the plate charge
meas tran hold_built find v(hold) at=1391n
meas tran hold_planted find v(hold_planted) at=1391n
meas tran hold_doubled find v(hold_doubled) at=1391n
let planted_mv = (hold_planted - hold_built)*1000
let doubled_mv = (hold_doubled - hold_built)*1000
let cancel_ratio = -doubled_mv/planted_mv
echo "planted_mv = $&planted_mv"
echo "doubled_mv = $&doubled_mv"
echo "cancel_ratio = $&cancel_ratio"
.endc
.end
