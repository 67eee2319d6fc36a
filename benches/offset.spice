rangeflip offset: zero-signal output after one clear and one frame, with mismatch
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/channel.spice
.include $ROOT/benches/frame.inc
.include $ROOT/benches/preset.inc

.param vdd=1.8 iped=50u cstray=5p
.param isteady={iped}
.param mc_mm_switch=1
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

.control
set num_threads=1
save v(vdd_src) v(hold)
tran 0.1n 276n 0 1n
meas tran supply_v find v(vdd_src) at=1n
meas tran held find v(hold) at=275n
let zero_mv = (held - 0.65*supply_v)*1000
echo "zero_mv = $&zero_mv"
.endc
.end
