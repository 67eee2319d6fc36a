* Windows as S_in makes them and the sub-cycle orderings that the drivers make
* in one frame, at the switch gates. The including deck sets the vectors edge0
* (the frame's edge 0, in seconds) and half (half the supply), and names the
* gates of S_in, S_dump, S_rst, S_smp and slice 0's S1, S2 and S3 as gate_in,
* gate_dump, gate_rst, gate_smp, gate_s1, gate_s2 and gate_s3.
let base_from = edge0 + 55e-9
let base_to = edge0 + 95e-9
let sig_from = edge0 + 155e-9
let sig_to = edge0 + 195e-9
let edge2 = edge0 + 19e-9
let edge3 = edge0 + 29e-9
let edge6 = edge0 + 59e-9
let edge10 = edge0 + 99e-9
let edge12 = edge0 + 119e-9
let edge16 = edge0 + 159e-9

* windows (S_in's gate is active low)
meas tran base_open when gate_in=$&half fall=1 td=$&base_from
meas tran base_close when gate_in=$&half rise=1 td=$&base_to
meas tran sig_open when gate_in=$&half fall=1 td=$&sig_from
meas tran sig_close when gate_in=$&half rise=1 td=$&sig_to
let baseline_ns = (base_close - base_open)*1e9
let signal_ns = (sig_close - sig_open)*1e9
let window_mismatch_ps = abs(signal_ns - baseline_ns)*1000
echo "baseline_ns = $&baseline_ns"
echo "signal_ns = $&signal_ns"
echo "window_mismatch_ps = $&window_mismatch_ps"

* orderings, each later switch minus the earlier one (S_in, S_rst, S1 and S3
* gates are active low)
meas tran smp_opens when gate_smp=$&half rise=1 td=$&edge2
meas tran rst_closes_2 when gate_rst=$&half fall=1 td=$&edge2
meas tran s3_opens when gate_s3=$&half rise=1 td=$&edge3
meas tran s1_closes when gate_s1=$&half fall=1 td=$&edge3
meas tran rst_opens_6 when gate_rst=$&half rise=1 td=$&edge6
meas tran in_closes_6 when gate_in=$&half fall=1 td=$&edge6
meas tran in_opens_10 when gate_in=$&half rise=1 td=$&edge10
meas tran dump_closes_10 when gate_dump=$&half rise=1 td=$&edge10
meas tran s2_opens when gate_s2=$&half rise=1 td=$&edge12
meas tran s1_opens when gate_s1=$&half rise=1 td=$&edge12
meas tran rst_closes_12 when gate_rst=$&half fall=1 td=$&edge12
meas tran rst_opens_16 when gate_rst=$&half rise=1 td=$&edge16
meas tran in_closes_16 when gate_in=$&half fall=1 td=$&edge16
meas tran s3_closes when gate_s3=$&half fall=1 td=$&edge16
let order = vector(8)
let order[0] = rst_closes_2 - smp_opens
let order[1] = s1_closes - s3_opens
let order[2] = in_closes_6 - rst_opens_6
let order[3] = dump_closes_10 - in_opens_10
let order[4] = s1_opens - s2_opens
let order[5] = rst_closes_12 - s1_opens
let order[6] = in_closes_16 - rst_opens_16
let order[7] = s3_closes - in_closes_16
let driver_order_ps = vecmin(order)*1e12
echo "driver_order_ps = $&driver_order_ps"

