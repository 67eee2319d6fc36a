* rangeflip frame bench: supplies, bias, clock, sequencer, sensor and channel
* The deck that includes it sets vdd, iped, cstray and isteady.

.include $ROOT/benches/common.inc

.include $ROOT/benches/clocking.inc

xdut pad hold out ibias code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel

* sensor: standing current, 200 kOhm and the stray at the pad
isteady sensor_supply pad pwl(0 {isteady*start_level} {ramp_time} {isteady})
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}
