* Settling left at the charge cut (edge 12, on C_f) and at the sample (edge 2,
* on the hold) of frames 2 and 3, extrapolated as one exponential from the last
* 4 ns. A last step that reverses counts in full, and one that does not shrink
* counts as 1 V. Steps under 0.1 uV are solver noise and count as they are.
let plate = v(out) - v(xdut.sum)
meas tran cut2_a find plate at=881n
meas tran cut2_b find plate at=883n
meas tran cut2_c find plate at=885n
meas tran smp2_a find v(hold) at=981n
meas tran smp2_b find v(hold) at=983n
meas tran smp2_c find v(hold) at=985n
meas tran cut3_a find plate at=1081n
meas tran cut3_b find plate at=1083n
meas tran cut3_c find plate at=1085n
meas tran smp3_a find v(hold) at=1181n
meas tran smp3_b find v(hold) at=1183n
meas tran smp3_c find v(hold) at=1185n
let first_step = vector(4)
let last_step = vector(4)
let first_step[0] = cut2_b - cut2_a
let last_step[0] = cut2_c - cut2_b
let first_step[1] = smp2_b - smp2_a
let last_step[1] = smp2_c - smp2_b
let first_step[2] = cut3_b - cut3_a
let last_step[2] = cut3_c - cut3_b
let first_step[3] = smp3_b - smp3_a
let last_step[3] = smp3_c - smp3_b
let ratio = last_step/(first_step + 1e-15)
let shrinking = ratio gt 0
let converging = ratio lt 1
let significant = abs(last_step) gt 1e-7
let settle_left = shrinking*converging*abs(last_step)*ratio/(1 - shrinking*converging*ratio)
let settle_left = settle_left + (1 - shrinking)*abs(last_step) + shrinking*(1 - converging)
let settle_left = significant*settle_left + (1 - significant)*abs(last_step)
let settle_mv = vecmax(settle_left)*1000
echo "settle_mv = $&settle_mv"
