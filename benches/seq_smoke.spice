* rangeflip sequencer smoke run in d_cosim
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/sequencer.spice

.param vdd=1.8

* CAL_CYCLES=20 here, taken by the build rule from the name of the file
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cal20.vvp"] delay=300p

* 50 Ohm generator and a 32 fF pad
.subckt generator source pad
xsource source pad 0 sky130_fd_pr__res_high_po w=11.5 l=0.5 mult=1
xpad pad 0 sky130_fd_pr__cap_mim_m3_1 w=4 l=4 mult=1
.ends generator

* Supply and stimulus
vsupply vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vrst rst_n_source 0 pwl(0 0 20n 0 20.1n {vdd})
vcal cal_req_source 0 pwl(0 0 500n 0 500.1n {vdd} 550n {vdd} 550.1n 0)
vmode0 mode0_source 0 {vdd}
vmode1 mode1_source 0 0

xclk clk_source clk generator
xrst rst_n_source rst_n generator
xcal cal_req_source cal_req generator
xmode0 mode0_source mode0 generator
xmode1 mode1_source mode1 generator

xsequencer clk rst_n cal_req mode0 mode1 win rst_b p1_b p2_b p3 p4 smp cal vdd 0 sequencer

* Driver inputs
xload_win win 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_rst_b rst_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_p1_b p1_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_p2_b p2_b 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_p3 p3 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_p4 p4 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_smp smp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1
xload_cal cal 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 mult=1

.control
set num_threads=1
save v(vdd) v(clk) v(rst_n) v(cal_req) v(win) v(rst_b) v(p1_b) v(p2_b) v(p3) v(p4) v(smp) v(cal)
tran 1n 1.4u

* Raw edge times
meas tran supply find v(vdd) at=1n
let half = supply / 2
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_baseline when v(win)=$&half rise=1
meas tran t_baseline_rst when v(rst_b)=$&half rise=1
meas tran t_baseline_end when v(win)=$&half fall=1
meas tran t_signal when v(win)=$&half rise=2
meas tran t_signal_end when v(win)=$&half fall=2
meas tran t_next_baseline when v(win)=$&half rise=3
meas tran t_sample when v(smp)=$&half rise=1
meas tran t_sample_end when v(smp)=$&half fall=1
let clock_search = t_baseline - 5n
meas tran t_clock when v(clk)=$&half rise=1 td=$&clock_search
let low_level = 0.1 * supply
let high_level = 0.9 * supply
meas tran t_win_low when v(win)=$&low_level rise=1
meas tran t_win_high when v(win)=$&high_level rise=1
meas tran t_request when v(cal_req)=$&half rise=1
meas tran t_cal when v(cal)=$&half rise=1
meas tran t_cal_end when v(cal)=$&half fall=1
meas tran t_cal_window when v(win)=$&half rise=1 td=$&t_cal
meas tran t_cal_window_end when v(win)=$&half fall=1 td=$&t_cal
meas tran t_resume when v(win)=$&half rise=1 td=$&t_cal_window_end
meas tran t_track when v(smp)=$&half rise=1 td=$&t_cal_window_end
meas tran t_track_end when v(smp)=$&half fall=1 td=$&t_cal_window_end

* Start of the clear, all outputs low, before the first frame
let not_clear = (v(win) gt low_level) or (v(rst_b) gt low_level) or (v(p1_b) gt low_level) or (v(p2_b) gt low_level)
let not_clear = not_clear or (v(p3) gt low_level) or (v(p4) gt low_level) or (v(smp) gt low_level) or (v(cal) gt low_level)
let t_first_clear = vecmax(time * not_clear * (time lt t_clock))

* Figures
let first_clear_ns = t_first_clear * 1e9
let first_baseline_ns = (t_baseline - t_release) * 1e9
let clock_to_phase_ns = (t_baseline - t_clock) * 1e9
let win_rise_ps = (t_win_high - t_win_low) * 1e12
let edge_skew_ps = abs(t_baseline - t_baseline_rst) * 1e12
let baseline_ns = (t_baseline_end - t_baseline) * 1e9
let flattop_ns = (t_signal - t_baseline_end) * 1e9
let signal_ns = (t_signal_end - t_signal) * 1e9
let frame_ns = (t_next_baseline - t_baseline) * 1e9
let sample_start_ns = (t_sample - t_baseline) * 1e9
let sample_ns = (t_sample_end - t_sample) * 1e9
let cal_offset_ns = (t_cal - t_baseline) * 1e9
let cal_wait_ns = (t_cal - t_request) * 1e9
let cal_ns = (t_cal_end - t_cal) * 1e9
let cal_lead_ns = (t_cal_window - t_cal) * 1e9
let cal_window_ns = (t_cal_window_end - t_cal_window) * 1e9
let cal_tail_ns = (t_cal_window_end - t_cal_end) * 1e9
let resume_ns = (t_resume - t_cal_window_end) * 1e9
let track_lead_ns = (t_track - t_cal_window_end) * 1e9
let track_ns = (t_track_end - t_track) * 1e9
echo "first_clear_ns = $&first_clear_ns"
echo "first_baseline_ns = $&first_baseline_ns"
echo "clock_to_phase_ns = $&clock_to_phase_ns"
echo "win_rise_ps = $&win_rise_ps"
echo "edge_skew_ps = $&edge_skew_ps"
echo "baseline_ns = $&baseline_ns"
echo "flattop_ns = $&flattop_ns"
echo "signal_ns = $&signal_ns"
echo "frame_ns = $&frame_ns"
echo "sample_start_ns = $&sample_start_ns"
echo "sample_ns = $&sample_ns"
echo "cal_offset_ns = $&cal_offset_ns"
echo "cal_wait_ns = $&cal_wait_ns"
echo "cal_ns = $&cal_ns"
echo "cal_lead_ns = $&cal_lead_ns"
echo "cal_window_ns = $&cal_window_ns"
echo "cal_tail_ns = $&cal_tail_ns"
echo "resume_ns = $&resume_ns"
echo "track_lead_ns = $&track_lead_ns"
echo "track_ns = $&track_ns"
.endc

.end
