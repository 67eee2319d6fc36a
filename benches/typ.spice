rangeflip typ: one frame at the typical corner with a 100 nA step, waveforms for the plot
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p istep=100n
.param isteady={iped}

.include $ROOT/benches/trim.inc

* the step arrives at the start of frame 1's flattop, edge 10 at 865 ns
istep sensor_supply pad pwl(0 0 865.5n 0 866.5n {istep})

.control
set num_threads=1
save v(out) v(hold) v(xdut.sum) v(pad) v(win) v(rst_b) v(p1_b) v(p2_b) v(p3) v(p4) v(smp)
tran 0.1n 992n 0 1n
meas tran held find v(hold) at=991n
echo "hold_v = $&held"
wrdata frame.dat v(out) v(hold) v(xdut.sum) v(pad) v(win) v(rst_b) v(p1_b) v(p2_b) v(p3) v(p4) v(smp)
.endc
.end
