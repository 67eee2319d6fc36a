rangeflip noise: .noise spectra of each window's state for the trapezoid estimate, 50 uA pedestal
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/open.inc

.param vdd=1.8 iped=50u cstray=5p
.param vgset=1.1
.param signal_ac=1 probe_sum=0 probe_hold=0

* state: calibration first (all slices, loop closed), then the windows with the
* cal switch open
.param s_win=1 s_rst=0 s_p1=1 s_p2=1 s_p3=0 s_p4=0 s_smp=0 s_cal=1

xdut pad hold out out out sum ibias code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel_open

* sensor: standing current at iped, its 200 kOhm kept silent (the sensor's noise is not the channel's)
isteady sensor_supply pad dc {iped} ac {signal_ac}
rsensor sensor_supply pad 200k noisy=0
cstray pad 0 {cstray}

* Operating point only. In the window the summing node has no DC path, so a
* silent 1 GOhm gives it one, and the output, which would otherwise rest
* wherever a sub-nA residual through that path puts it, is held at vref. vg is
* fed from the value the calibration found. Both feeds go through 1 kH, exact at
* DC and open from 100 kHz up, where vg floats on C_hold as it does in a frame.
* An inductor is used because the open cal switch leaks enough to pull a
* resistive feed off by millivolts. In the calibration state the feeds are open.
.param vout_hold=1.1
rdc out sum 1g noisy=0
vvg vg_src 0 {vgset}
rvg vg_src vg_feed {1 + s_cal*1e15} noisy=0
lvg vg_feed xdut.xpedestal.vg 1k
vout out_src 0 {vout_hold}
rout out_src out_feed {1 + s_cal*1e15} noisy=0
lout out_feed out 1k

* capacitance probes, silent outside their own runs
iprobe_sum 0 sum dc 0 ac {probe_sum}
iprobe_hold 0 hold dc 0 ac {probe_hold}

.control
set num_threads=1

* calibration state: the loop sets vg and cancels the residual
op
let vg_cal = v(xdut.xpedestal.vg)
set vg_cal = "$&vg_cal"
let vref_cal = v(xdut.xota.vref)
set vref_cal = "$&vref_cal"
let temp_c = @rsensor[temp]
set temp_c = "$&temp_c"
noise v(out) isteady dec 20 100k 2g
setplot previous
set cal_plot = $curplot

* Node capacitances for the sampled terms, from 1 A at 1 MHz with no slice
* connected: the summing node and the hold with S_dump closed, then the summing
* node with the input node through S_in. S_dump's buffer looks inductive, so
* the input node is taken as the difference.
alterparam vgset=$vg_cal
alterparam vout_hold=$vref_cal
alterparam s_cal=0
alterparam s_win=0
alterparam s_p1=0
alterparam s_p2=0
alterparam signal_ac=0
alterparam probe_sum=1
reset
ac lin 1 1meg 1meg
let csum = imag(1/v(sum))/(2*pi*1e6)
set csum = "$&csum"
alterparam probe_sum=0
alterparam probe_hold=1
reset
ac lin 1 1meg 1meg
let chold = imag(1/v(hold))/(2*pi*1e6)
set chold = "$&chold"
alterparam probe_hold=0
alterparam probe_sum=1
alterparam s_win=1
reset
ac lin 1 1meg 1meg
let ciin = imag(1/v(sum))/(2*pi*1e6) - $csum
set ciin = "$&ciin"

* baseline window: plate A on the summing node, plate B and C_add on the output
alterparam probe_sum=0
alterparam signal_ac=1
alterparam s_p1=1
alterparam s_p2=1
reset
op
let vg_frame = v(xdut.xpedestal.vg)
let vg_shift_mv = abs(vg_frame - $vg_cal)*1000
echo "vg_shift_mv = $&vg_shift_mv"
let out_offset_mv = (v(out) - v(xdut.xota.vref))*1000
echo "out_offset_mv = $&out_offset_mv"
ac lin 1 1meg 1meg
let cf_baseline = 1/(2*pi*1e6*abs(v(out)))
set cf_baseline = "$&cf_baseline"
noise v(out) isteady dec 20 100k 2g 1
setplot previous
set baseline_plot = $curplot

* signal window: flipped plates, S_smp tracking
alterparam s_p1=0
alterparam s_p2=0
alterparam s_p3=1
alterparam s_p4=1
alterparam s_smp=1
reset
op
ac lin 1 1meg 1meg
let cf = 1/(2*pi*1e6*abs(v(out)))
set cf = "$&cf"
noise v(out) isteady dec 20 100k 2g 1
setplot previous
set signal_plot = $curplot

* Spectra referred to the input through each state's integrator. After .noise
* the current plot holds the integrated noise, so each spectrum's plot was kept
* by name. The closed loop integrates on all four slices.
setplot $baseline_plot
write noise_baseline.raw all
let ieq = onoise_spectrum*2*pi*frequency*$cf_baseline
wrdata inoise_baseline.dat ieq
setplot $signal_plot
write noise_signal.raw all
let ieq = onoise_spectrum*2*pi*frequency*$cf
wrdata inoise_signal.dat ieq
setplot $cal_plot
let ieq = onoise_spectrum*2*pi*frequency*4*$cf
wrdata inoise_cal.dat ieq

echo "cf = $cf" > noise_caps.txt
echo "cf_baseline = $cf_baseline" >> noise_caps.txt
echo "csum = $csum" >> noise_caps.txt
echo "ciin = $ciin" >> noise_caps.txt
echo "chold = $chold" >> noise_caps.txt
echo "temp = $temp_c" >> noise_caps.txt
let cf_pf = $cf*1e12
let csum_ff = $csum*1e15
let ciin_ff = $ciin*1e15
let chold_pf = $chold*1e12
echo "cf_pf = $&cf_pf"
echo "csum_ff = $&csum_ff"
echo "ciin_ff = $&ciin_ff"
echo "chold_pf = $&chold_pf"
.endc
.end
