* rangeflip channel: cascode, pedestal, OTA, flip network and inverting stage

.subckt channel in hold out ibias code0 code1 code2 code3 g0 g1 g2 g3 win rst_b p1_b p2_b p3 p4 smp cal vdd vss vssp
xcascode in iin vbn vdd vss cascode
xpedestal iin vtrim cal code0 code1 code2 code3 vdd vssp pedestal
xota sum out ibias vbn vdd vss dump ota
xflip iin sum out dump hold g0 g1 g2 g3 cal win rst_b p1_b p2_b p3 p4 smp vdd vss flip_network
xinverting out vtrim cal vdd vss inverting_stage

* estimated loads of the wires between blocks
cwire_sum sum vss 30f
cwire_out out vss 50f
cwire_dump dump vss 20f
cwire_iin iin vss 30f
cwire_vtrim vtrim vss 10f
.ends
