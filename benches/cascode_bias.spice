rangeflip cascode: pad headroom, settling of a 100 nA step and input impedance of the input cascode alone
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/cascode.spice

.param vdd=1.8 iped=5u cstray=5p istep=100n startup=0
.csparam step_a = {istep}
.csparam startup_run = {startup}

* With startup=1 every supply ramps from 0 V in 2 us and the deck only times the
* settling of the pad and of the quiet gate, from the end of the ramp. Otherwise
* the supplies are flat.
.param ramp_from = {startup > 0 ? 0 : 1}

* supply and the master bias diode, fed through the source's own impedance
vsupply vdd 0 pwl(0 {ramp_from*vdd} 2u {vdd})
vbias_supply bias_supply 0 pwl(0 {ramp_from*vdd} 2u {vdd})
ibias bias_supply vbn pwl(0 {ramp_from*10u} 2u 10u)
rbias bias_supply vbn 10meg
* the same master as the OTA cell's (nfet_01v8 W=5, L=1), so the mirrored currents match the channel
xbias vbn vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
+ nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* sensor on its own supply: standing current with the step, residual, 200 kOhm and stray
vsensor sensor_supply 0 pwl(0 {ramp_from*1.5} 2u 1.5)
isensor sensor_supply pad pwl(0 {iped} 300n {iped} 301n {iped+istep}) ac 1
iresidual sensor_supply pad dc 0
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}
vprobe pad in 0

* Summing node stand-in for this deck only: vref through 100 Ohm.
vref ref 0 pwl(0 {ramp_from*0.65*vdd} 2u {0.65*vdd})
rhold iin ref 100

xdut in iin vbn vdd 0 cascode

.control
set num_threads=1

if startup_run > 0
* power-up: time from the end of the ramp until the pad stays within 5 mV of
* where it ends, and the quiet gate within 10 mV
  tran 20n 3m 0 50n
  meas tran pad_final avg v(in) from=2.8m to=3m
  meas tran quiet_final avg v(xdut.gate_quiet) from=2.8m to=3m
  let pad_error = abs(v(in) - pad_final)
  let quiet_error = abs(v(xdut.gate_quiet) - quiet_final)
  meas tran pad_settled when pad_error=5m cross=last
  meas tran quiet_settled when quiet_error=10m cross=last
  let startup_us = (pad_settled - 2u)*1e6
  let quiet_settle_us = (quiet_settled - 2u)*1e6
  echo "startup_us = $&startup_us"
  echo "quiet_settle_us = $&quiet_settle_us"
  quit
end

* headroom over the residual range
dc iresidual -3u 3u 3u
let headroom = v(in) - v(iin)
meas dc pad_headroom_v min headroom
echo "pad_headroom_v = $&pad_headroom_v"

* charge of the step over 60 to 100 ns after it, against the current before it
tran 0.05n 460n 0 0.1n
meas tran i_before avg i(vref) from=200n to=240n
let step_current = i(vref) - i_before
meas tran q_step integ step_current from=360n to=400n
meas tran supply_avg avg i(vsupply) from=200n to=240n
let settle_loss_pct = abs(100*(1 - q_step/(step_a*40e-9)))
let supply_ua = -supply_avg*1e6
echo "settle_loss_pct = $&settle_loss_pct"
echo "supply_ua = $&supply_ua"

* input impedance of the cell alone, sensor and stray outside the probe
ac dec 10 100k 10meg
let zin = mag(v(in)/i(vprobe))
meas ac zin_ohm find zin at=1meg
echo "zin_ohm = $&zin_ohm"
.endc
.end
