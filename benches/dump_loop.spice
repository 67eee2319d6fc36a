rangeflip dump_loop: dump buffer loop gain (Tian's method) with the input node as its load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/benches/open.inc

.param vdd=1.8 iped=50u cstray=5p
.param vgset=1.1
.param inject_inner=0 inject_outer=0 voltage_run=1

* state: calibration first to find vg, then the clear, where S_dump holds the
* input node on the dump node
.param s_win=1 s_rst=0 s_p1=1 s_p2=1 s_p3=0 s_p4=0 s_smp=0 s_cal=1

* The channel's blocks, wired as in spice/channel.spice except that the flip
* network's dump pin is driven by the probed copy of the buffer below. The
* OTA's own buffer drives only its wire.
xcascode pad iin vbn vdd 0 cascode
xpedestal iin vtrim cal code0 code1 code2 code3 vdd vssp pedestal
xota sum out ibias vbn vdd 0 dump_own ota
xflip iin sum out dump hold g0 g1 g2 g3 cal win rst_b p1_b p2_b p3 p4 smp vdd 0 flip_network
xinverting out vtrim cal vdd 0 inverting_stage
cwire_sum sum 0 30f
cwire_out out 0 50f
cwire_dump dump 0 20f
cwire_dump_own dump_own 0 20f
cwire_iin iin 0 30f
cwire_vtrim vtrim 0 10f

* Copy of the dump buffer in xschem/ota.sch, fed from the OTA's own vref and
* vbn, with two breaks. The inner break is at the shunt's drain, where the
* flipped follower's loop closes. The outer break is at the follower's gate,
* where the error amplifier closes the slow loop. Keep it equal to the
* schematic: the bench compares its inner nodes with the OTA's own at DC.
xmdl1 dump_left dump_left vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdl2 dump_right dump_right vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdm1 dump_gate dump_left vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdm2 dump_mirror dump_right vdd vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmds dump_shunt_drain dump_shunt vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=20 nf=4 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdf dump_shunt follower_gate dump vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=150 nf=10 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmda1 dump_left xota.vref dump_tail 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmda2 dump_right dump dump_tail 0 sky130_fd_pr__nfet_01v8 L=2 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdt dump_tail vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdn1 dump_mirror dump_mirror 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdn2 dump_gate dump_mirror 0 0 sky130_fd_pr__nfet_01v8 L=8 W=0.5 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xmdi dump_shunt vbn 0 0 sky130_fd_pr__nfet_01v8 L=1 W=16 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
xrdz dump_zero dump_shunt 0 sky130_fd_pr__res_high_po W=1 L=9 mult=1 m=1
xcdx dump_zero vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15 MF=1 m=1
xcdg dump_gate 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 MF=1 m=1

* probes: the voltage source sits in the loop branch, the current goes into its
* load side
vprobe_inner dump dump_shunt_drain dc 0 ac {inject_inner*voltage_run}
iprobe_inner 0 dump dc 0 ac {inject_inner*(1 - voltage_run)}
vprobe_outer follower_gate dump_gate dc 0 ac {inject_outer*voltage_run}
iprobe_outer 0 follower_gate dc 0 ac {inject_outer*(1 - voltage_run)}

* sensor at the pedestal's current
isteady sensor_supply pad {iped}
rsensor sensor_supply pad 200k
cstray pad 0 {cstray}

* The summing node gets a DC path for the calibration operating point. vg is
* found there with its feed open, then fed through 1 kH, which holds it at DC
* and leaves it on C_hold above 100 kHz.
rdc out sum 1g
vvg vg_src 0 {vgset}
rvg vg_src vg_feed {1 + s_cal*1e15}
lvg vg_feed xpedestal.vg 1k

.control
set num_threads=1
set pm_min = 1000
set match_worst = 0

foreach pedestal 5u 25u 50u
  foreach stray 0.5p 5p
    alterparam iped=$pedestal
    alterparam cstray=$stray
    alterparam s_cal=1
    alterparam s_win=1
    alterparam s_rst=0
    alterparam inject_inner=0
    alterparam inject_outer=0
    alterparam voltage_run=1
    reset
    op
    let vg_cal = v(xpedestal.vg)
    set vg_cal = "$&vg_cal"
    destroy $curplot

    * clear state with vg at its calibrated value
    alterparam vgset=$vg_cal
    alterparam s_cal=0
    alterparam s_win=0
    alterparam s_rst=1
    reset
    op
    let match = vector(5)
    let match[0] = v(dump) - v(dump_own)
    let match[1] = v(dump_gate) - v(xota.dump_gate)
    let match[2] = v(dump_shunt) - v(xota.dump_shunt)
    let match[3] = v(dump_left) - v(xota.dump_left)
    let match[4] = v(dump_mirror) - v(xota.dump_mirror)
    let match_mv = vecmax(abs(match))*1000
    if match_mv > $match_worst
      set match_worst = "$&match_mv"
    end
    destroy $curplot

    * break 1 is the inner loop, break 2 the outer one
    foreach break 1 2
      if $break = 1
        alterparam inject_inner=1
        alterparam inject_outer=0
      else
        alterparam inject_inner=0
        alterparam inject_outer=1
      end
      alterparam voltage_run=1
      reset
      ac dec 40 100 10g
      if $break = 1
        let voltage_ratio = -v(dump_shunt_drain)/v(dump)
      else
        let voltage_ratio = -v(dump_gate)/v(follower_gate)
      end
      set voltage_plot = $curplot
      alterparam voltage_run=0
      reset
      ac dec 40 100 10g
      if $break = 1
        let current_ratio = i(vprobe_inner)/(1 - i(vprobe_inner))
      else
        let current_ratio = i(vprobe_outer)/(1 - i(vprobe_outer))
      end
      let loopgain = ({$voltage_plot}.voltage_ratio*current_ratio - 1)/({$voltage_plot}.voltage_ratio + current_ratio + 2)
      let loop_db = db(loopgain)
      let loop_phase = cph(loopgain)*180/pi
      meas ac crossover when loop_db=0 fall=1
      meas ac phase_at find loop_phase at=crossover
      let pm_case = 180 + phase_at - 360*floor((phase_at + 360)/360)
      let crossover_mhz = crossover/1e6
      echo "iped $pedestal cstray $stray loop $break: $&pm_case deg at $&crossover_mhz MHz"
      if pm_case < $pm_min
        set pm_min = "$&pm_case"
      end
      set current_plot = $curplot
      destroy $voltage_plot
      destroy $current_plot
    end
  end
end

* The copy stands in for the OTA's buffer only while its DC levels follow it.
echo "dump_copy_match_mv = $match_worst"
if $match_worst < 1
  echo "dump_pm_deg = $pm_min"
else
  echo "the probed copy no longer matches the dump buffer in xschem/ota.sch"
end
.endc
.end
