rangeflip calpoint: the calibration loop's operating point, residual and pedestal degeneration
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/open.inc

.param vdd=1.8 iped=50u cstray=5p

* calibration: cal selects all four slices and closes the cal switch, S_in, S1 and S2
.param s_win=1 s_rst=0 s_p1=1 s_p2=1 s_p3=0 s_p4=0 s_smp=0 s_cal=1

xdut pad hold out out out sum ibias code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel_open

isteady sensor_supply pad {iped}
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}

.control
set num_threads=1
op
let residual_na = abs(-i(vsensor) - i(vpedgnd))*1e9
echo "residual_na = $&residual_na"
let vg_v = v(xdut.xpedestal.vg)
echo "vg_v = $&vg_v"
let out_v = v(out)
echo "out_v = $&out_v"

* degeneration drop of the active branches
let drops = vector(4)
let drops[0] = v(xdut.xpedestal.s0) - v(xdut.xpedestal.t0)
let drops[1] = v(xdut.xpedestal.s1) - v(xdut.xpedestal.t1)
let drops[2] = v(xdut.xpedestal.s2) - v(xdut.xpedestal.t2)
let drops[3] = v(xdut.xpedestal.s3) - v(xdut.xpedestal.t3)
let degeneration_v = vecmax(drops)
echo "degeneration_v = $&degeneration_v"

.endc
.end
