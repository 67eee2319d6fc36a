rangeflip calloop: calibration loop phase margin (OTA on four slices, inverting stage, C_hold)
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/open.inc

.param vdd=1.8 iped=50u cstray=5p
.param injection=1

* calibration: cal selects all four slices and closes the cal switch, S_in, S1 and S2
.param s_win=1 s_rst=0 s_p1=1 s_p2=1 s_p3=0 s_p4=0 s_smp=0 s_cal=1

* The loop is broken between the OTA output and the inverting stage's input,
* with a voltage and then a current injection (Tian's method).
xdut pad hold out out out_inv sum ibias code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel_open
vprobe out_inv out dc 0 ac {injection}
iprobe 0 out_inv dc 0 ac {1-injection}

isteady sensor_supply pad {iped}
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}

.control
set num_threads=1
ac dec 40 100 1g
let voltage_ratio = -v(out)/v(out_inv)
alterparam injection=0
reset
ac dec 40 100 1g
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loopgain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loopgain)
let loop_phase = cph(loopgain)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let pm_deg = 180 + phase_at - 360*floor((phase_at + 360)/360)
let crossover_mhz = crossover/1e6
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
.endc
.end
