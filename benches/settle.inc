* Settling left at the charge cut (edge 12, on C_f) and at the sample (edge 2,
* on the hold) of frames 2 and 3, from four points 2 ns apart. The last two
* steps are extrapolated as one exponential, which a drift inside them moves by
* about its share of the last step. Where they do not shrink, a steady
* drift (leakage into the summing node) is taken apart first, from the change
* between steps, and printed on its own. A change that reverses counts in full,
* and one that still does not shrink counts as 1 V. Changes under 0.1 uV are
* solver noise and count as they are. So do changes under 5 uV that reverse,
* which are the clock's edges every 5 ns coupling into the hold, while a slow
* tail of that size keeps its sign and is still judged. The including deck
* names the voltage across C_f as plate and the hold as held.
meas tran cut2_a find plate at=1079n
meas tran cut2_b find plate at=1081n
meas tran cut2_c find plate at=1083n
meas tran cut2_d find plate at=1085n
meas tran smp2_a find held at=1179n
meas tran smp2_b find held at=1181n
meas tran smp2_c find held at=1183n
meas tran smp2_d find held at=1185n
meas tran cut3_a find plate at=1279n
meas tran cut3_b find plate at=1281n
meas tran cut3_c find plate at=1283n
meas tran cut3_d find plate at=1285n
meas tran smp3_a find held at=1379n
meas tran smp3_b find held at=1381n
meas tran smp3_c find held at=1383n
meas tran smp3_d find held at=1385n
let steps = vector(12)
let steps[0] = cut2_b - cut2_a
let steps[1] = cut2_c - cut2_b
let steps[2] = cut2_d - cut2_c
let steps[3] = smp2_b - smp2_a
let steps[4] = smp2_c - smp2_b
let steps[5] = smp2_d - smp2_c
let steps[6] = cut3_b - cut3_a
let steps[7] = cut3_c - cut3_b
let steps[8] = cut3_d - cut3_c
let steps[9] = smp3_b - smp3_a
let steps[10] = smp3_c - smp3_b
let steps[11] = smp3_d - smp3_c
let first = vector(4)
let second = vector(4)
let third = vector(4)
let first[0] = steps[0]
let second[0] = steps[1]
let third[0] = steps[2]
let first[1] = steps[3]
let second[1] = steps[4]
let third[1] = steps[5]
let first[2] = steps[6]
let second[2] = steps[7]
let third[2] = steps[8]
let first[3] = steps[9]
let second[3] = steps[10]
let third[3] = steps[11]

* one exponential from the last two steps
let ratio = third/(second + 1e-15)
let tail = (ratio gt 0)*(ratio lt 0.9)
let reverses = ((first*second) lt 0) + ((second*third) lt 0) - ((first*second) lt 0)*((second*third) lt 0)
let wiggle = (abs(third) lt 5e-6)*reverses
let quiet = (abs(third) lt 1e-7) + wiggle - (abs(third) lt 1e-7)*wiggle
let direct = tail + quiet - tail*quiet
let left_direct = tail*abs(third)*ratio/(1 - tail*ratio) + (1 - tail)*abs(third)

* the same after a steady drift is taken apart
let first_change = second - first
let last_change = third - second
let change_ratio = last_change/(first_change + 1e-15)
let change_tail = (change_ratio gt 0)*(change_ratio lt 0.9)
let change_quiet = abs(last_change) lt 1e-7
let left_drift = change_tail*abs(last_change)*change_ratio*change_ratio/((1 - change_tail*change_ratio)^2)
let left_drift = left_drift + (change_ratio le 0)*abs(last_change) + (change_ratio ge 0.9)
let left_drift = change_quiet*abs(last_change) + (1 - change_quiet)*left_drift

let settle_left = direct*left_direct + (1 - direct)*left_drift
let settle_mv = vecmax(settle_left)*1000
let drift_uv_per_ns = vecmax((1 - direct)*abs(third))*1e6/2
echo "settle_mv = $&settle_mv"
echo "drift_uv_per_ns = $&drift_uv_per_ns"
