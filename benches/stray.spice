rangeflip stray: 100 nA step output with 0.5 pF and with 5 pF of sensor stray, 50 uA pedestal
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u istep=100n
.param isteady={iped} cstray=0.5p

.include $ROOT/benches/trim.inc

* xdut (from frame.inc) sees 0.5 pF, a second channel on the same phases sees 5 pF
* frame 1 settles the channels, frame 2 carries no step, frame 3 the step at 1265 ns
istep sensor_supply pad pwl(0 0 1265.5n 0 1266.5n {istep})

ibias_wide vdd ibias_wide 10u
rbias_wide_source vdd ibias_wide 10meg
xdut_wide pad_wide hold_wide out_wide ibias_wide code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel
isteady_wide sensor_supply pad_wide {isteady}
istep_wide sensor_supply pad_wide pwl(0 0 1265.5n 0 1266.5n {istep})
rsensor_wide sensor_supply pad_wide 200k
cstray_wide pad_wide 0 5p
xadc_load_wide hold_wide 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ic v(xdut_wide.xpedestal.vg)={vgset} v(xdut_wide.xinverting.ni)={0.55*vdd}

.control
set num_threads=1
save v(hold) v(hold_wide)
tran 0.1n 1392n 0 1n
meas tran plain_narrow find v(hold) at=1191n
meas tran step_narrow find v(hold) at=1391n
meas tran plain_wide find v(hold_wide) at=1191n
meas tran step_wide find v(hold_wide) at=1391n
let step_narrow_mv = (plain_narrow - step_narrow)*1000
let step_wide_mv = (plain_wide - step_wide)*1000
let change_pct = abs(step_narrow_mv - step_wide_mv)/step_wide_mv*100
echo "step_narrow_mv = $&step_narrow_mv"
echo "step_wide_mv = $&step_wide_mv"
echo "change_pct = $&change_pct"
.endc
.end
