* rangeflip benches: clock, control inputs and the sequencer
* The deck that includes it sets vdd, start_level and ramp_time.

* Defaults: a free-running clock, reset released at 20 ns, no calibration
* request, no parking
.param clock_cycles=0 t_clock=5n t_release=20n t_calreq=1 t_park=1

* 100 MHz clock, 100 ps edges and a 50 Ohm driver. Its load is the next stage,
* the sequencer's input bridge. A 50 fF pad capacitor here once moved the
* clock's crossing by 2.5 ps but made ngspice resolve its 2.5 ps time constant
* at every corner of the pulse, half of all time points in the frame decks.
vclock clock_src 0 pulse(0 {vdd} {t_clock} 100p 100p 4.9n 10n {clock_cycles})
rclock clock_src clk 50

* control inputs through 1 kOhm drivers; mode 01 runs 5 MHz frames
vreset reset_src 0 pwl(0 0 {t_release} 0 {t_release+0.1n} {vdd})
rreset reset_src rst_n 1k
vcalreq calreq_src 0 pwl(0 0 {t_calreq} 0 {t_calreq+0.1n} {vdd})
rcalreq calreq_src cal_req 1k
vmode0 mode0_src 0 pwl(0 {vdd*start_level} {ramp_time} {vdd} {t_park} {vdd} {t_park+0.1n} 0)
rmode0 mode0_src mode0 1k
vmode1 mode1_src 0 0
rmode1 mode1_src mode1 1k

* The deck names the sequencer build in its own .model sequencer_logic line.
xsequencer clk rst_n cal_req mode0 mode1 win rst_b p1_b p2_b p3 p4 smp cal vdd 0 sequencer
