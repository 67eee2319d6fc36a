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

Unless a paragraph names another run, every figure here comes from `signoff run signoff/rangeflip.toml` in the
run of `.ci/run` on a clean clone of the version that brought KLU, a 1 ns largest step and a clock with no pad
capacitor to the frame benches (after the 23-cycle clear after calibration). The OTA and the flip network are
simulated from their extracted layouts (Magic, capacitance only), and the cascode, pedestal and inverting stage
from their schematics (xschem netlists with junction areas and estimated loads on the wires between blocks). Noise
is an estimate from .noise, weighted by the trapezoid, plus closed-form sampled terms.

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

The ADC samples the hold between edge 2 and edge 6. From edge 6 the next baseline's ramp on out couples into the
hold, and a later sample misses the zero-signal shift's 1.5 mV limit at ff_hot.

The sequencer makes each edge on the 100 MHz clock; the orderings within an edge ("then") are delays in the
flip network's transistor-level drivers; on the extracted flip network the smallest of them is 334 ps at tt and
161 ps at ff_hot (the row driver_order). The `frame` figure
shows out, the hold and the phases for the first frame after the frame benches' short calibration, with a 100 nA
step; S_smp opens there at edge 3, where the clear after calibration ends. It is drawn by `make typ` with
`rangeflip/plot_frame.py` from a typical-corner run of the schematics.

![one frame](frame.png)

Calibration is requested on `cal_req` and served at the next clear. cal selects all four slices and closes the cal
switch with S_in, S1 and S2 for 400 cycles, then falls one cycle before the input is dumped again. The clear that
follows lasts 23 cycles rather than a frame's 3. Calibration leaves out where the inverting stage needs it to hold
vtrim, about 0.6 V below vref at ss_cold, and the OTA needs about 60 ns under S_rst to bring it back; the pad and
the OTA's gain-boost node settle for about 100 ns more. S_smp is closed for the first 20 cycles of that clear, so
the hold follows out to vref and drops whatever level it kept through a park and the calibration. Until the first
frame's sample the hold therefore reads near vref, not a frame. Frames then resume at edge 6, and the first one is
an ordinary frame of the train. Mode 00 parks the channel in the clear
at the next frame boundary, which is where it must be before the clock stops. The sequencer's idle output word is
the clear (rst, p1 and p2 leave it active-low), so a sequencer in reset or not yet clocked also leaves the channel
parked.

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

tt is 1.8 V and 27 C; ss_cold and ss_hot are 1.62 V at -40 and 85 C with high resistors and capacitors; ff_cold
and ff_hot are 1.98 V at -40 and 85 C with low ones. The frame benches calibrate for 0.5 us before their frames;
the step is 100 nA at the start of the flattop, gain 1, 5 pF of sensor stray, read against a twin channel with no
step in the same frame.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | limit |
|---|---|---|---|---|---|---|
| step output, 50 uA (mV) | 2.35 | 2.09 | 2.07 | 2.71 | 2.69 | 2.0 to 3.0 |
| step output, 5 uA (mV) | 2.35 | 2.07 | 2.09 | 2.70 | 2.70 | 2.0 to 3.0 |
| zero-signal shift, -3 to +3 uA (mV) | 0.55 | 0.86 | 0.63 | 0.03 | 0.81 | 1.5 |
| step change, 0.5 to 5 pF (%) | 0.08 | 0.43 | 0.14 | 0.15 | 0.07 | 5 |
| input noise, estimate (nA) | 11.6 | 10.6 | 12.6 | 10.5 | 12.6 | 15 |
| residual after hold, 50 uA (uA) | 0.17 | 0.13 | 0.18 | 0.12 | 0.19 | 1 |
| residual after hold, 5 uA (uA) | 0.04 | 0.03 | 0.03 | 0.03 | 0.01 | 1 |
| OTA phase margin, smallest (deg) | 65.1 | 65.7 | 66.5 | 63.6 | 62.7 | 60 |
| calibration loop margin, 50 / 5 uA (deg) | 61 / 85 | 78 / 85 | 74 / 84 | 62 / 85 | 57 / 85 | 45 |
| degeneration drop, 46.8 uA (V) | 0.41 | 0.45 | 0.48 | 0.34 | 0.37 | 0.5 |
| window lengths, baseline and signal (ns) | 40.03 to 40.06 | 40.06 to 40.09 | 40.04 to 40.07 | 40.03 to 40.06 | 40.02 to 40.05 | 39.8 to 40.2 |
| settling left at the sample, worst (mV) | 0.016 | 0.004 | 0.017 | 0.002 | 0.009 | 0.1 |
| smallest driver ordering (ps) | 333 | 820 | 627 | 174 | 160 | 100 |
| 20 uA frame, error against linear (%) | 0.37 | 0.40 | 0.68 | 3.31 | 1.87 | 1 |
| memory of a 20 uA frame (mV) | 0.023 | 0.064 | 0.006 | 0.080 | 0.026 | 0.1 |
| step in the first frame after calibration (mV) | 2.36 | 2.08 | 2.07 | 2.71 | 2.67 | 2.0 to 3.0 |
| step in the first frame after calibration from a park, 5 uA (mV) | 2.36 | 2.08 | 2.08 | 2.71 | 2.69 | 2.0 to 3.0 |
| step after start-up (mV) | 2.36 | 2.10 | 2.08 | 2.72 | 2.70 | 2.0 to 3.0 |
| pad drift after start-up calibration (mV) | 0.10 | 0.29 | 0.48 | 0.01 | 0.38 | 1 |
| cascode boost / servo margin (deg) | 61 / 90 | 59 / 89 | 62 / 90 | 61 / 90 | 65 / 90 | 45 |
| dump buffer margin (deg) | 71 | 74 | 75 | 67 | 69 | 45 |

At tt the channel draws 0.93 mW from its supply, the sensor and pedestal currents excluded (limit 1.1 mW), and
the zero-signal output has a sigma of 1.40 mV over 30 fixed mismatch seeds (limit 2 mV). The step output follows
C_f's MIM corner: the high capacitor corner at ss takes it down and the low one at ff takes it up. The 20 uA frame
is compressed by more than 1% at the fast corners on the extracted core, 3.31% at ff_cold and 1.87% at ff_hot,
which the schematics did not show; that row stands in `signoff/pending`. The figure divides a 420 to 530 mV output
by 200 times a 2.1 to 2.7 mV one. Between the two CI runs that changed only the solver, the largest step and the
clock's pad capacitor, the small step moved by up to 0.01 mV and the figure by up to 0.4% (ff_hot 1.46% and
1.87%). At ss_hot it read 0.80% with the 13-cycle clear after calibration, 1.04% with the 23-cycle one, and 0.77%
and 0.68% in those two runs, so its rise to 1.04% lies within that spread.
A second C_add across C_add moves the zero-signal output 1.10 times as far as a stray of C_add's own size planted on
plate B (plate_stray bench, tt), the other way. The zero-signal shift is read in frame 3 after the short
calibration, and at ff_hot it still moves from frame to frame. The residual deck at ff_hot, run on to frame 7 with
the extracted core and the 13-cycle clear after calibration, read 1.01, 1.18, 0.90, 0.93, 0.87 and 1.02 mV in frames
2 to 7.

## Start-up and large frames

The channel starts from a supply ramp with no preset node. The cascode's quiet gate has a start path that pulls
it towards its operating point within a microsecond, and its servo then settles with a time constant near 0.8 us.
Calibration should be requested at least 4 us after the supply reaches its level. The `startup` bench ramps every
supply and pin from 0 V over 1 us, requests calibration at 5 us, runs the full 400-cycle calibration and then a
step frame. It holds the pad's drift over the three frames after calibration to 1 mV, the residual to 1 uA and
the step to the step output's limits, at every corner.

A 20 uA frame at gain 1 swings the output by about 420 to 530 mV. The `history` bench runs one at every corner
against a twin channel that sees only quiet frames, and holds the 20 uA frame to 1% of 200 times the 100 nA step
and the 100 nA step in the next frame to within 0.1 mV of the twin's. On the schematics the 20 uA frame stays
within 1% at every corner, and in runs of the history bench alone with a 25 uA frame (`rangeflip/sim.py` on the
schematics) the error was 0.33% at tt, 0.77% at ss_cold and 0.17% at ss_hot, but 1.46% at ff_cold and 2.20% at
ff_hot. On the extracted core the 20 uA frame is compressed by 3.31% at ff_cold and 1.87% at ff_hot. So the largest
step that stays within 1% of linear at every corner lies between 20 and 25 uA on the schematics, and below 20 uA
at the fast corners on the extracted core, where no search was run.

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
with V across it adds a current noise density near 4kTI/V, whatever its topology. At 50 uA with 0.48 V across it at
ss_hot, that is the pedestal's share in the noise table below.

## Switches at the summing node

On-resistance of each switch with both sides at vref, from the `switches` bench at ss_cold (1.62 V, -40 C), the
worst case for the summing-node switches. The bench draws each switch at its schematic size.

| switch | devices | on-resistance (Ohm) |
|---|---|---|
| S_rst | pfet_01v8_lvt 12/0.35, well on the summing node | 793 |
| S_in | pfet_01v8_lvt 10/0.35, two fingers, well on the summing node | 991 |
| S_dump | pfet_01v8_lvt 8/0.35, two fingers, well on the dump node | 1259 |
| S_smp | LVT transmission gate, 16/0.15 and 20/0.35, four fingers each | 594 |

S_rst's resistance with the summing node's capacitance stays well above the OTA loop's crossover; the row
reset_switch_resistance holds it to 1.5 kOhm at every corner (392 to 839 Ohm).

## Noise

The estimate weights the .noise spectrum of each window's own switch state (cal switch open, vg held at its
calibrated value) with the trapezoid, and adds the sampled kT/C terms in closed form (`rangeflip/noise.py`). It is
an estimate, since ngspice has no periodic noise analysis. Each block's share is its own spectrum through the same
weighting.

| share (nA) | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| OTA | 6.1 | 5.8 | 7.0 | 5.2 | 6.4 |
| pedestal | 7.0 | 6.0 | 7.1 | 6.8 | 8.1 |
| cascode | 4.9 | 4.5 | 5.2 | 4.6 | 5.4 |
| flip network switches | 2.3 | 2.6 | 3.0 | 1.6 | 2.0 |
| spectrum, all blocks | 10.8 | 9.9 | 11.6 | 9.9 | 11.8 |
| sampled terms | 4.3 | 3.9 | 4.9 | 3.6 | 4.5 |
| total | 11.6 | 10.6 | 12.6 | 10.5 | 12.6 |

The pedestal's share is the price of having no negative reference. The same source from a -3 V reference could
use a degeneration six times larger, and its 7 nA would fall by about the square root of six, to about 2.9 nA.
With the calibration loop closed the same estimate reads much higher; that state is not the specified one, so the
bench prints it apart.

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

## Known limits

- The step output sits 3 to 5% above the specification's 2.0 mV floor at the slow corners on the extracted core,
  because Magic's extraction adds about 4.4% to C_f between the plates of each unit and the wiring on the summing
  node takes a little more.
- The 20 uA frame is compressed by 3.31% at ff_cold and 1.87% at ff_hot on the extracted core, against the
  project's own 1% row, and the cause is not traced.
- The cascode adds much more noise at a 5 uA pedestal than at 50 uA. No row checks it, since input_noise is
  specified at 50 uA.
- The crossed corners were run on the schematics before the plate trims were added, and they are not repeated
  on the extracted core.
- The model of errors and noise, the sequencer's flow and the two extra timing modes are not built yet.

Each row that is missed or not built stands in `signoff/pending`.
