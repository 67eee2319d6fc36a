# rangeflip datasheet

rangeflip reads one pixel of a current-output X-ray sensor. The sensor's drain current enters the pad `in`, where a
gain-boosted PMOS cascode holds the pad still and passes the current to the input node. A pedestal current source
sinks the sensor's standing current there, so only the residual and the signal reach the integrator. A steering
pair sends that current into the OTA's summing node for two 40 ns windows of each 200 ns frame, and into a
buffered copy of vref at all other times. Between the windows the feedback capacitor is flipped, so the baseline
integrated in the first window is subtracted from the second, and the output holds only the charge of a step that
arrived in the 60 ns flattop between them. A 1 pF track-and-hold presents the result to the ADC.

Between bunch trains the same OTA, integrating on all four feedback slices, and an inverting stage close a loop
that trims the pedestal's gate voltage vg until the residual is zero. vg is then held on a MIM capacitor for the
600 us train, and the inverting stage holds its own input, so the open cal switch sees almost no voltage.

All figures here come from ngspice runs of the schematics (xschem netlists with junction areas and estimated wire
loads) made by `signoff run signoff/rangeflip.toml`, unless a row names another run. No layout is drawn and nothing
is extracted yet. Noise is an estimate from .noise, weighted by the trapezoid, plus closed-form sampled terms.

## Frame

| edge (10 ns) | event | purpose |
|---|---|---|
| 0 | S_dump takes the input | the signal window ends; the loop settles for two cycles |
| 2 | S_smp opens, then S_rst closes | the settled output is held, C_f is reset |
| 3 | S3 and S4 open, S1, S2 and C_add close | clear, C_f and C_add shorted by S_rst |
| 6 | S_rst opens, then S_in takes the input | baseline window, 40 ns |
| 10 | S_dump takes the input | flattop starts; a step is expected here; the loop settles for two cycles |
| 12 | S2 and C_add open, then S1, then S_rst closes | baseline charge cut with the loop settled |
| 13 | S4 and S_smp close | plate A to out under S_rst; the previous sample leaves the hold |
| 16 | S_rst opens, then S_in takes the input, then S3 closes | signal window, 40 ns, plate B to the summing node |

The sequencer makes each edge on the 100 MHz clock; the orderings within an edge ("then") are delays in the
flip network's transistor-level drivers; in `signoff run` on the schematics the smallest of them is 266 ps at
tt and 137 ps at ff_hot (the row driver_order). The `frame` figure
shows out, the hold and the phases for one frame with a 100 nA step; it is drawn by `make typ` with
`rangeflip/plot_frame.py` from a typical-corner run of the schematics.

![one frame](frame.png)

Calibration is requested on `cal_req` and served at the next clear. cal selects all four slices and closes the
cal switch with S_in, S1 and S2 for 400 cycles, then falls one cycle before the input is dumped again. Mode 00
parks the channel in the clear at the next frame boundary, which is where it must be before the clock stops. The
sequencer's idle output word is the clear (rst, p1 and p2 leave it active-low), so a sequencer in reset or not yet
clocked also leaves the channel parked.

## Ports

| cell | ports | notes |
|---|---|---|
| channel | in, hold, out, ibias, code[3:0], g[3:0], win, rst_b, p1_b, p2_b, p3, p4, smp, cal, vdd, vss, vssp | vssp is the pedestal's own return |
| cascode | in, iin, vbn, vdd, vss | pad near vdd - 0.28 V |
| pedestal | iin, vtrim, cal, code[3:0], vdd, vssp | units of at most 3.6 uA on 120 kOhm |
| ota | sum, out, ibias, vbn, vdd, vss, dump | vref at 0.65 vdd inside; dump is its buffered copy |
| flip_network | iin, sum, out, dump, hold, g[3:0], cal, win, rst_b, p1_b, p2_b, p3, p4, smp, vdd, vss | drivers inside |
| inverting_stage | out, vtrim, cal, vdd, vss | holds its input while cal is low |
| sequencer | clk, rst_n, cal_req, mode[1:0], phase[7:0] | phase bits: win, rst_b, p1_b, p2_b, p3, p4, smp, cal |

The architecture's port list changed in three places. The OTA gained `dump`, because dumping the input into the
OTA output left the zero-signal output I/Gm off as the residual changed (design review, row 12). The inverting
stage has no `vbn`, since its load is a resistor on a diode. Three phases are active-low, as described above.

## Results

Per corner, from `signoff run signoff/rangeflip.toml` on the schematics. tt is 1.8 V and 27 C; ss_cold and
ss_hot are 1.62 V at -40 and 85 C with high resistors and capacitors; ff_cold and ff_hot are 1.98 V at -40 and
85 C with low ones. The frame benches calibrate for 0.5 us before their frames, so the residual is zero at every
corner; the step is 100 nA at the start of the flattop, gain 1, 5 pF of sensor stray.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| step output, 50 uA (mV) | 2.43 | 2.19 | 2.16 | 2.77 | 2.76 | 2.0 to 3.0 |
| step output, 5 uA (mV) | 2.43 | 2.21 | 2.15 | 2.77 | 2.81 | 2.0 to 3.0 |
| zero-signal shift, -3 to +3 uA (mV) | 0.69 | 1.33 | 1.50 | 0.01 | 0.01 | 1.5 |
| step change, 0.5 to 5 pF (%) | 0.41 | 0.59 | 0.65 | 0.25 | 0.69 | 5 |
| input noise, estimate (nA) | 14.7 | 12.9 | 16.2 | 12.7 | 15.4 | 15 |
| residual after hold, 50 uA (uA) | 0.13 | 0.03 | 0.16 | 0.03 | 0.16 | 1 |
| residual after hold, 5 uA (uA) | 0.04 | 0.03 | 0.03 | 0.03 | 0.01 | 1 |
| OTA phase margin, clear / flattop (deg) | 68 / 80 | 68 / 81 | 69 / 81 | 68 / 78 | 67 / 77 | 60 |
| calibration loop margin, 50 / 5 uA (deg) | 60 / 84 | 79 / 85 | 76 / 84 | 59 / 84 | 54 / 84 | 45 |
| degeneration drop, 50 uA (V) | 0.42 | 0.46 | 0.49 | 0.35 | 0.37 | 0.5 |
| smallest driver ordering (ps) | 266 | 656 | 485 | 152 | 137 | 100 |

At tt the channel draws 0.50 mW from its supply, the sensor and pedestal currents excluded (limit 1.1 mW); the
zero-signal output has a sigma of 1.32 mV over 30 fixed mismatch seeds (limit 2 mV), around a mean of 16.0 mV
above 0.65 vdd. The step output follows C_f's MIM corner: the high capacitor corner at ss takes it down
and the low one at ff takes it up, as the plan's 2.23 to 2.83 mV spread expects. After the frames, the output
settles to within 0.05 to 0.37 mV in the 2 ns before the sample; the two windows, as S_in makes them, differ by
at most 43 ps.

The frame benches print the residual that their short calibration leaves (0.12 to 0.32 uA at 50 uA, up to 2.3 uA at
5 uA at ss_cold, where the loop is slowest). calhold runs the full 4 us calibration from vg at 0 V; calhold_off
runs it from about 2 uA below balance at tt and reads 0.16 uA at 50 uA and 0.02 uA at 5 uA after the hold.

## Start-up and large frames

The channel starts from a supply ramp with no preset node. The cascode's quiet gate has a start path that pulls
it towards its operating point within a microsecond, and its servo then settles with a time constant near 0.8 us.
Calibration should be requested at least 4 us after the supply reaches its level. The `startup` bench ramps every
supply and pin from 0 V over 1 us, requests calibration at 5 us, runs the full 400-cycle calibration and then a
step frame. It holds the pad's drift over the three frames after calibration to 1 mV, the residual to 1 uA and
the step to the step output's limits, at every corner.

A 20 uA frame at gain 1 swings the output by about 450 to 580 mV. The `history` bench runs one at every corner
against a twin channel that sees only quiet frames. The 20 uA frame stays within 1% of 200 times the 100 nA step,
and the 100 nA step in the next frame differs from the twin's by at most 0.1 mV. In runs of the history bench
alone with a 25 uA frame (`rangeflip/sim.py` on the schematics) the error was 0.33% at tt, 0.77% at ss_cold and
0.17% at ss_hot, but 1.46% at ff_cold and 2.20% at ff_hot, where the output swings 720 mV. So the largest step
that stays within 1% of linear at every corner lies between 20 and 25 uA.

## Pedestal

The pedestal sinks the sensor's standing current through four branches of NMOS devices, each degenerated by
res_high_po. Branch k has 2^k unit devices (4/1) on a resistance of 2R/2^k, built from 176 um units of R (2R as
two units in series, R as one, R/2 and R/4 as two and four in parallel), so every device runs at the same current
density and every branch drops the same voltage. The code switches sit at the bottom of the branches, where they
carry the branch current across a few millivolts, and the shared gate vg is trimmed by the calibration loop. A unit
carries about 3.6 uA, so the code is the number of units needed, from 2 (5 uA) to 14 (50 uA).

The specification names an R-2R branch array. These branches give the same binary weights from one resistor unit,
and they serve as that array. A ladder divides one current binary, so all its legs must conduct at every code and
the unselected share goes to a dump node. The branches here conduct only when selected, with the whole drop across
each. The ladder needs 13 units for four bits (four 2R legs, a 2R termination and three series R), the branches 9,
which saves about 700 um2 of res_high_po. Noise is close to the same for both, because a degeneration that carries I
with V across it adds a current noise density near 4kTI/V, whatever its topology. At 50 uA with 0.49 V across it at ss_hot,
that is the pedestal's share in the noise table below.

## Switches at the summing node

On-resistance of each switch with both sides at vref, from the `switches` bench in `signoff run` on the
schematic at ss_cold (1.62 V, -40 C), the worst case for the summing-node switches:

| switch | devices | on-resistance (Ohm) |
|---|---|---|
| S_rst | pfet_01v8_lvt 12/0.35, well on the summing node | 831 |
| S_in | pfet_01v8_lvt 8/0.35, well on the summing node | 1253 |
| S_dump | pfet_01v8_lvt 8/0.35, well on the dump node | 1253 |
| S_smp | LVT transmission gate, 3/0.15 and 6/0.35 | 2021 |
| S1 + S4, through plate A | 8/0.35 pfet and a 3/0.15, 6/0.35 gate | 3274 |
| S3 + S2, through plate B | the same | 3274 |

S_rst's resistance with the summing node's capacitance stays well above the OTA loop's crossover; the row
reset_switch_resistance holds it to 1.5 kOhm at every corner (430 to 877 Ohm).

## Noise

The estimate weights the .noise spectrum of the signal window state (cal switch open, vg held at its calibrated
value) with the trapezoid and adds the sampled kT/C terms in closed form (`rangeflip/noise.py`). It is an estimate:
ngspice has no periodic noise analysis. In `signoff run` at tt, on the schematics, the spectrum gives 14.2 nA and
the sampled terms 3.7 nA, 14.7 nA in all. The same weighting applied by hand to each device's own spectrum at tt (a
run of the noise bench on the schematics with per-device output, not part of CI) gives 8.6 nA for the OTA (its
input pair about 4.4 nA each, then the folding sources and the mirror), 7.1 nA for the pedestal (mostly its
degeneration resistors, as the plan expects from 4kT/R with R near 8.6 kOhm), 7.1 nA for the cascode (its quiet
common-gate device 6.7 nA) and 3.6 nA for the switches in series with C_f; together 13.7 nA before the sampled
terms. The pedestal's share is the price of having no negative reference: the same source from a -3 V reference
could use a degeneration six times larger, and its 7.1 nA would fall by about the square root of six, to about 2.9
nA. With the calibration loop closed the same estimate reads 35 to 46 nA. That state is not the specified one, so
the bench prints it apart; it has not been broken down by device.

## Layout

The OTA is drawn in `layout/ota.tcl`, one Magic script that places the kit's device generators and draws every
wire. Its input pair is 20 single-finger units in ABBA order with a shorted dummy at each end, and each mirror
and folding pair sits side by side in one orientation. A p-tap ring on vss surrounds the NMOS devices and the
resistors, and an n-tap ring on vdd lines the PMOS well. The block is 149 by 270 um (40,181 um2). `signoff run
signoff/ota.toml` finds no DRC error in KLayout's deck or Magic's rules, matches it to the schematic and, on the
extracted netlist, gives the OTA 62 to 66 degrees of phase margin alone with the channel's loads. Magic puts about
340 fF of wiring on out (265 fF of it between the plates of the four units of the 6 pF load) and 24 fF on sum.

![OTA layout](ota_layout.png)

The flip network is drawn in `layout/flip_network.tcl`. The four C_f slices are the middle row of a 6 by 3 array of
equal 28.15 um MIM units, and the 14 units around them are dummies with both plates on vss. Each slice has its
capm top plate on plate B and its metal3 bottom plate on plate A, which out drives in the signal window. A 7.5 by
2 um trim MIM from each plate B to vss sits in the gap above its slice (design failures, zero-signal shift on the
extracted flip network). C_add stands beside the array, and the 24 slice switches sit in the row above it, where
each plate reaches its switches on short straight wires. The drivers fill the rows above, with the ones that time
the slice switches nearest. Every wire is a straight trunk or drop placed by the script from its net table, and
plate B, sum and out keep an empty track to either side. The block is 340 by 380 um (129,477 um2) inside its two
guard rings. `signoff run signoff/flip_network.toml` finds no DRC error, matches the schematic, and on the
extracted netlist the smallest driver ordering is 159 ps (ff_hot). Magic extracts about 70 fF between the plates
of each unit besides the MIM itself, which adds 4.4% to C_f and takes the same from the gain.

![flip network layout](flip_network_layout.png)

Both pictures are drawn by `make layout-pictures` from the GDS that `make layout` writes.

## Known limits of the first cut

- Noise is over 15 nA at ss_hot (16.2 nA) and ff_hot (15.4 nA). The OTA's share, 8.6 nA at tt, is almost twice the
  plan's 4.5 nA.
- The zero-signal shift is 1.50 mV at ss_hot, just over its limit. C_add is a 6 fF minimum-size MIM, sized on the
  schematic, where the MIM model has no bottom-plate capacitance; it must be sized again from the extracted layout.
- The cascode adds much more noise at a 5 uA pedestal than at 50 uA: 26 to 35 nA for the cell alone in runs of
  its own bench made before that bench's bias diode was matched to the OTA's. No row checks it, since input_noise is
  specified at 50 uA.
- The zero-signal output sits 16 mV above 0.65 vdd at tt, a constant that the ADC's reference absorbs.
- Nothing is drawn: every figure is from schematics with estimated wire loads.

Each row that is missed stands in `signoff/pending` with its figure.
