rangeflip cascode loops: phase margin of the boost loop and of the quiet gate servo in the channel
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/channel.spice
.include $ROOT/benches/open.inc

.param vdd=1.8 iped=50u cstray=5p
.param vgset={1.1 + (iped/pedcode - 3.19e-6)/6.4e-6}
.param boost_v=0 boost_i=0 servo_v=0 servo_i=0

* S_in takes the input and the OTA holds the summing node through S_rst, S1 and
* S2, so iin sits at vref through the steering switch as in a window
.param s_win=1 s_rst=1 s_p1=1 s_p2=1 s_p3=0 s_p4=0 s_smp=0 s_cal=0

xdut pad hold out out out sum ibias code0 code1 code2 code3 g0 g1 g2 g3
+ win rst_b p1_b p2_b p3 p4 smp cal vdd 0 vssp channel_open

isteady sensor_supply pad {iped}
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}
* vg held at its typical trim through 1 MOhm, open in the loops' band
vvg vg_src 0 {vgset}
rvg vg_src xdut.xpedestal.vg 1meg

* Tian's method at each loop's break resistor inside the cascode. A source across
* the resistor forces the voltage step of a series injection, and with no AC it
* shorts the resistor, so the current injection sees the node unbroken.
vboost xdut.xcascode.gate_fast xdut.xcascode.amp_out dc 0 ac {boost_v}
iboost 0 xdut.xcascode.gate_fast dc 0 ac {boost_i}
vservo xdut.xcascode.gate_quiet xdut.xcascode.servo_out dc 0 ac {servo_v}
iservo 0 xdut.xcascode.gate_quiet dc 0 ac {servo_i}

.control
set num_threads=1
set boost_worst = 1000
set servo_worst = 1000
set boost_open = 0
set servo_open = 0

foreach ped 5u 25u 50u
  foreach stray 500f 5p
    alterparam iped=$ped
    alterparam cstray=$stray

* boost loop, broken between the amplifier output and the fast gate
    alterparam boost_v=1
    alterparam boost_i=0
    alterparam servo_v=0
    alterparam servo_i=0
    reset
    ac dec 40 10k 3g
    let voltage_ratio = -v(xdut.xcascode.amp_out)/v(xdut.xcascode.gate_fast)
    set vplot = $curplot
    alterparam boost_v=0
    alterparam boost_i=1
    reset
    ac dec 40 10k 3g
    let current_ratio = i(vboost)/(1 - i(vboost))
    let loopgain = ({$vplot}.voltage_ratio*current_ratio - 1)/({$vplot}.voltage_ratio + current_ratio + 2)
    let loop_db = db(loopgain)
    let loop_phase = cph(loopgain)*180/pi
    let peak_db = vecmax(loop_db)
    let crossover = -1
    if peak_db gt 0
      meas ac crossover when loop_db=0 fall=last
    end
    if crossover gt 0
      meas ac phase_at find loop_phase at=crossover
      let pm = 180 + phase_at - 360*floor((phase_at + 360)/360)
      let mhz = crossover/1e6
      echo "boost_pm_deg_{$ped}_{$stray} = $&pm"
      echo "boost_crossover_mhz_{$ped}_{$stray} = $&mhz"
      let worse = pm lt $boost_worst
      if worse
        set boost_worst = "$&pm"
      end
    else
      let count = $boost_open + 1
      set boost_open = "$&count"
    end

* servo, broken between its output and the quiet gate
    alterparam boost_i=0
    alterparam servo_v=1
    reset
    ac dec 20 1 100meg
    let voltage_ratio = -v(xdut.xcascode.servo_out)/v(xdut.xcascode.gate_quiet)
    set vplot = $curplot
    alterparam servo_v=0
    alterparam servo_i=1
    reset
    ac dec 20 1 100meg
    let current_ratio = i(vservo)/(1 - i(vservo))
    let loopgain = ({$vplot}.voltage_ratio*current_ratio - 1)/({$vplot}.voltage_ratio + current_ratio + 2)
    let loop_db = db(loopgain)
    let loop_phase = cph(loopgain)*180/pi
    let peak_db = vecmax(loop_db)
    let crossover = -1
    if peak_db gt 0
      meas ac crossover when loop_db=0 fall=last
    end
    if crossover gt 0
      meas ac phase_at find loop_phase at=crossover
      let pm = 180 + phase_at - 360*floor((phase_at + 360)/360)
      let khz = crossover/1e3
      echo "servo_pm_deg_{$ped}_{$stray} = $&pm"
      echo "servo_crossover_khz_{$ped}_{$stray} = $&khz"
      let worse = pm lt $servo_worst
      if worse
        set servo_worst = "$&pm"
      end
    else
      let count = $servo_open + 1
      set servo_open = "$&count"
    end
    alterparam servo_i=0
    destroy all
  end
end

* A case whose loop gain stays under 0 dB has no margin, and the counts say how many
if $boost_worst lt 1000
  echo "boost_pm_deg = $boost_worst"
end
if $servo_worst lt 1000
  echo "servo_pm_deg = $servo_worst"
end
echo "boost_cases_without_crossover = $boost_open"
echo "servo_cases_without_crossover = $servo_open"
.endc
.end
