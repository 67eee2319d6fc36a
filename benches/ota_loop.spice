rangeflip ota_loop: the OTA alone in unity gain through S_rst, with the channel's loads, clear and flattop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

.param vdd=1.8
.param injection=1 flattop=0

* supply and the 10 uA master bias through the source's own impedance
vsupply vdd_src 0 {vdd}
rsupply vdd_src vdd 0.5
ibias vdd ibias 10u
rbias_source vdd ibias 10meg

* The loop is broken at the OTA output, with a voltage and then a current
* injection (Tian's method).
xdut sum out_ota ibias vbn vdd 0 dump ota
vprobe out out_ota dc 0 ac {injection}
iprobe 0 out dc 0 ac {1-injection}

* Loads as the flip network and its neighbours put them, each a kit device:
* S_rst as the flip network draws it, gate held low, well on the summing node
xrst out rst_gate sum sum sky130_fd_pr__pfet_01v8_lvt L=0.35 W=12 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
+ nrd=0.024 nrs=0.024 sa=0 sb=0 sd=0 mult=1 m=1
vrst_gate rst_gate 0 0

* The slice of gain 1 (1.6 pF) between S1 on the summing node and S2 on the
* output in the clear, and between S4 on the output and a floating plate B in
* the flattop. The switches follow the state through their gate levels.
vclear_on clear_on 0 {(1 - flattop)*vdd}
vflattop_on flattop_on 0 {flattop*vdd}
xs1 plate_a flattop_on sum sum sky130_fd_pr__pfet_01v8_lvt L=0.35 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
+ nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 mult=1 m=1
xs2n plate_b clear_on out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
xs2p plate_b flattop_on out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xs4n plate_a flattop_on out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
xs4p plate_a clear_on out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xcf plate_a plate_b sky130_fd_pr__cap_mim_m3_1 W=28.15 L=28.15 MF=1 m=1

* the summing node's other junctions and wiring, and the dump node's load (the input node behind S_dump)
xcsum sum 0 sky130_fd_pr__cap_mim_m3_1 W=8 L=8 MF=1 m=1
xciin dump 0 sky130_fd_pr__cap_mim_m3_1 W=9 L=9 MF=1 m=1

* S_smp (LVT transmission gate) tracking in the flattop into the 1 pF hold and the ADC's input
xsmpn hold flattop_on out 0 sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
+ nrd=0.097 nrs=0.097 sa=0 sb=0 sd=0 mult=1 m=1
xsmpp hold clear_on out vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
+ nrd=0.048 nrs=0.048 sa=0 sb=0 sd=0 mult=1 m=1
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 W=22.2 L=22.2 MF=1 m=1
xadc hold 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

.control
set num_threads=1

* clear: S_rst, S1 and S2 closed
ac dec 40 1k 5g
let voltage_ratio = -v(out_ota)/v(out)
alterparam injection=0
reset
ac dec 40 1k 5g
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loopgain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_db = db(loopgain)
let loop_phase = cph(loopgain)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let pm_clear = 180 + phase_at - 360*floor((phase_at + 360)/360)
let crossover_clear_mhz = crossover/1e6
echo "pm_clear_deg = $&pm_clear"
echo "crossover_clear_mhz = $&crossover_clear_mhz"
set pm_clear = "$&pm_clear"

* flattop: S_rst and S4 closed, plate B floating, S_smp tracking
alterparam injection=1
alterparam flattop=1
reset
ac dec 40 1k 5g
let voltage_ratio = -v(out_ota)/v(out)
alterparam injection=0
reset
ac dec 40 1k 5g
let current_ratio = i(vprobe)/(1 - i(vprobe))
let loopgain = (ac3.voltage_ratio*current_ratio - 1)/(ac3.voltage_ratio + current_ratio + 2)
let loop_db = db(loopgain)
let loop_phase = cph(loopgain)*180/pi
meas ac crossover when loop_db=0 fall=1
meas ac phase_at find loop_phase at=crossover
let pm_flattop = 180 + phase_at - 360*floor((phase_at + 360)/360)
let crossover_flattop_mhz = crossover/1e6
echo "crossover_flattop_mhz = $&crossover_flattop_mhz"

echo "pm_flattop_deg = $&pm_flattop"
let margins = vector(2)
let margins[0] = $pm_clear
let margins[1] = pm_flattop
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
.endc
.end
