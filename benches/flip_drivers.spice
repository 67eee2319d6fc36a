rangeflip flip_drivers: the flip network's switch orderings, driven by the sequencer, its switches loaded as in the channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice
.param vdd=1.8
.param start_level=1 ramp_time=1n
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer.vvp"] delay=300p

* supply, and slice 0 selected through 1 kOhm drivers
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
vg0 g0_src 0 {vdd}
rg0 g0_src g0 1k
vg1 g1_src 0 0
rg1 g1_src g1 1k
vg2 g2_src 0 0
rg2 g2_src g2 1k
vg3 g3_src 0 0
rg3 g3_src g3 1k

.include $ROOT/benches/clocking.inc

xdut iin sum out dump hold g0 g1 g2 g3 cal win rst_b p1_b p2_b p3 p4 smp vdd 0 flip_network

* The OTA's output and summing node, its dump buffer and the input node held
* at 0.65 vdd through the impedances they show in the channel's bandwidth, with
* the channel's capacitances as kit MIMs
vref ref 0 {0.65*vdd}
rout ref out 300
rsum ref sum 3k
rdump ref dump 300
riin ref iin 30k
xcout out 0 sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=2 m=2
xcsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xciin iin 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1
xadc hold 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.control
set num_threads=1
save v(vdd_src) v(xdut.sin_n) v(xdut.sd) v(xdut.rst_n) v(xdut.dsn) v(xdut.a1n0) v(xdut.a2n0) v(xdut.a3n0)
tran 0.1n 460n
meas tran supply_v find v(vdd_src) at=1n
let half = supply_v/2

* The first baseline starts near 105 ns, so frame 2 has its edge 0 near 245 ns
meas tran first_baseline when v(xdut.sin_n)=$&half fall=1
let edge0 = first_baseline - 60e-9 + 200e-9 - 0.5e-9
let gate_in = v(xdut.sin_n)
let gate_dump = v(xdut.sd)
let gate_rst = v(xdut.rst_n)
let gate_smp = v(xdut.dsn)
let gate_s1 = v(xdut.a1n0)
let gate_s2 = v(xdut.a2n0)
let gate_s3 = v(xdut.a3n0)
.include $ROOT/benches/orderings.inc
let order_ps = driver_order_ps
echo "order_ps = $&order_ps"
.endc
.end
