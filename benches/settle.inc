* Settling left at the charge cut (edge 12, on C_f) and at the sample (edge 2,
* on the hold) of frames 2 and 3. Four points 2 ns apart give three steps; a
* steady drift (leakage into the summing node) is the part the steps share and
* is printed apart, and what remains is extrapolated as one exponential. A last
* change that reverses counts in full, and one that does not shrink counts as
* 1 V. Changes under 0.1 uV are solver noise and count as they are.
let plate = v(out) - v(xdut.sum)
meas tran cut2_a find plate at=879n
meas tran cut2_b find plate at=881n
meas tran cut2_c find plate at=883n
meas tran cut2_d find plate at=885n
meas tran smp2_a find v(hold) at=979n
meas tran smp2_b find v(hold) at=981n
meas tran smp2_c find v(hold) at=983n
meas tran smp2_d find v(hold) at=985n
meas tran cut3_a find plate at=1079n
meas tran cut3_b find plate at=1081n
meas tran cut3_c find plate at=1083n
meas tran cut3_d find plate at=1085n
meas tran smp3_a find v(hold) at=1179n
meas tran smp3_b find v(hold) at=1181n
meas tran smp3_c find v(hold) at=1183n
meas tran smp3_d find v(hold) at=1185n
let first_change = vector(4)
let last_change = vector(4)
let drift_step = vector(4)
let first_change[0] = (cut2_c - cut2_b) - (cut2_b - cut2_a)
let last_change[0] = (cut2_d - cut2_c) - (cut2_c - cut2_b)
let drift_step[0] = cut2_d - cut2_c
let first_change[1] = (smp2_c - smp2_b) - (smp2_b - smp2_a)
let last_change[1] = (smp2_d - smp2_c) - (smp2_c - smp2_b)
let drift_step[1] = smp2_d - smp2_c
let first_change[2] = (cut3_c - cut3_b) - (cut3_b - cut3_a)
let last_change[2] = (cut3_d - cut3_c) - (cut3_c - cut3_b)
let drift_step[2] = cut3_d - cut3_c
let first_change[3] = (smp3_c - smp3_b) - (smp3_b - smp3_a)
let last_change[3] = (smp3_d - smp3_c) - (smp3_c - smp3_b)
let drift_step[3] = smp3_d - smp3_c
let ratio = last_change/(first_change + 1e-15)
let shrinking = ratio gt 0
let converging = ratio lt 1
let significant = abs(last_change) gt 1e-7
* the tail's last 2 ns step is last_change r/(r - 1); what it has left is that times r/(1 - r)
let settle_left = shrinking*converging*abs(last_change)*ratio*ratio/((1 - shrinking*converging*ratio)^2)
let settle_left = settle_left + (1 - shrinking)*abs(last_change) + shrinking*(1 - converging)
let settle_left = significant*settle_left + (1 - significant)*abs(last_change)
let settle_mv = vecmax(settle_left)*1000
let drift = drift_step - shrinking*converging*last_change*ratio/(ratio - 1 + (1 - shrinking*converging))
let drift_uv_per_ns = vecmax(abs(drift))*1e6/2
echo "settle_mv = $&settle_mv"
echo "drift_uv_per_ns = $&drift_uv_per_ns"
