* rangeflip bench supplies, bias, gain and pedestal pins, and the ADC's load

* Supplies, bias and pins stand at their levels from the start. A start-up bench
* sets start_level=0 and ramp_time, and every one of them ramps from 0 V.
.param start_level=1 ramp_time=1n

* supplies, bias and the sensor's own supply
vsupply vdd_src 0 pwl(0 {vdd*start_level} {ramp_time} {vdd})
rsupply vdd_src vdd 0.5
vpedgnd vssp 0 0
* the sensor biased at the pad's level, vdd - 0.28 V, so its 200 kOhm carries almost nothing
vsensor sensor_supply 0 pwl(0 {(vdd - 0.28)*start_level} {ramp_time} {vdd - 0.28})
ibias vdd ibias pwl(0 {10u*start_level} {ramp_time} 10u)
rbias_source vdd ibias 10meg

* gain 1 and the pedestal code for iped, as in the frame benches
.param pedcode = {max(1, min(15, ceil(iped/3.6e-6)))}
.param bit0 = {pedcode - 2*floor(pedcode/2)}
.param bit1 = {floor(pedcode/2) - 2*floor(pedcode/4)}
.param bit2 = {floor(pedcode/4) - 2*floor(pedcode/8)}
.param bit3 = {floor(pedcode/8)}
vg0 g0_src 0 pwl(0 {vdd*start_level} {ramp_time} {vdd})
rg0 g0_src g0 1k
vg1 g1_src 0 0
rg1 g1_src g1 1k
vg2 g2_src 0 0
rg2 g2_src g2 1k
vg3 g3_src 0 0
rg3 g3_src g3 1k
vcode0 code0_src 0 pwl(0 {bit0*vdd*start_level} {ramp_time} {bit0*vdd})
rcode0 code0_src code0 1k
vcode1 code1_src 0 pwl(0 {bit1*vdd*start_level} {ramp_time} {bit1*vdd})
rcode1 code1_src code1 1k
vcode2 code2_src 0 pwl(0 {bit2*vdd*start_level} {ramp_time} {bit2*vdd})
rcode2 code2_src code2 1k
vcode3 code3_src 0 pwl(0 {bit3*vdd*start_level} {ramp_time} {bit3*vdd})
rcode3 code3_src code3 1k

* the ADC's sampling input on the hold
xadc_load hold 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1
