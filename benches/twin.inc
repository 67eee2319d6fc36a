* rangeflip frame benches: a twin channel on the same sequencer, with its own
* supply, bias, sensor supply, pedestal return and ADC load. The including deck
* feeds pad_twin from sensor_twin.

vsupply_twin vdd_twin_src 0 {vdd}
rsupply_twin vdd_twin_src vdd_twin 0.5
ibias_twin vdd_twin ibias_twin 10u
rbias_twin_source vdd_twin ibias_twin 10meg
vsensor_twin sensor_twin 0 {vdd - 0.28}
vpedgnd_twin vssp_twin 0 0
xtwin pad_twin hold_twin out_twin ibias_twin code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd_twin 0 vssp_twin channel
rsensor_twin sensor_twin pad_twin 200k
cstray_twin pad_twin 0 {cstray}
xadc_load_twin hold_twin 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
.ic v(xtwin.xpedestal.vg)={vgset} v(xtwin.xinverting.ni)={0.55*vdd}
