* rangeflip frame bench: supplies, bias, clock, sequencer, sensor and channel
* The deck that includes it sets vdd, iped, cstray and isteady.

* KLU in place of ngspice's default solver, and frame decks step at most 1 ns
* (tran's fourth field) in place of 0.1 ns. A copy of the step deck at tt and
* 5 uA, extracted OTA and flip network, read 2.349 mV with both against 2.347
* mV with neither, and windows, orderings and settling within 0.05 ns, 1 ps
* and 0.001 mV. With one of the two the run took about 620 s, with both 430 s.
* The .noise bench, which KLU breaks, does not include this file.
.options klu

.include $ROOT/benches/common.inc

.include $ROOT/benches/clocking.inc

xdut pad hold out ibias code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel

* sensor: standing current, 200 kOhm and the stray at the pad
isteady sensor_supply pad pwl(0 {isteady*start_level} {ramp_time} {isteady})
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}
