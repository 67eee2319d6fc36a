# Design failures

Each failure met while building the first transistor-level channel, with its cause and the fix. The figures come
from runs of the named benches on the schematics as they stood at the time, mostly at tt.

## Cal switch gates swapped
The pedestal's current did not move as vtrim swept from 0.7 to 1.6 V. The cal switch's nfet was driven by the
inverted cal and the pfet by cal, so the switch was open whenever cal was high and vg floated. The nfet now takes
cal and the pfet its inverse.

## Pedestal units too weak
With unit devices of W = 1 um, L = 2 um the 50 uA pedestal needed vg above 1.6 V at ss_cold, out of the inverting
stage's reach. Units of W = 4 um, L = 1 um bring vg to 1.15 to 1.2 V at every corner.

## Inverting stage could not reach vg
An nfet diode load held vtrim under 1.0 V at ss_cold, and a plain pfet gain device pushed out to the bottom of its
swing. The stage is now an LVT pfet with 20 kOhm of source degeneration into a 15 kOhm resistor on an nfet diode,
which covers vg with out near mid-swing and keeps the calibration loop's gain near 1.2.

## All switches open at the operating point
ngspice's Icarus co-simulation holds every output at 0 until the first event, so the DC operating point was solved
with every switch open and the input node floating. The three phases that are high in the clear (rst, p1, p2) now
leave the sequencer active-low, so the all-zero word is the clear and the channel starts parked.

## One transient per deck with co-simulation
After any analysis in a deck, a later transient no longer runs the Icarus logic, so the pedestal could not be
trimmed by a search inside the step bench. The frame benches start vg at the typical-corner trim for the chosen
pedestal code and print the residual that each corner then has; calhold and calhold_off run the real calibration.

## First frame after reset
The first frame's zero-signal output sat 0.33 mV above the frames that followed, which showed up as a step of
0.33 mV with no input. Every frame bench now discards a settling frame before the frames it measures.

## OTA phase margin in the clear
Measured in the real channel with Tian's method, the OTA kept only 36 degrees in the clear: S_smp is open there,
so the output carried far less than the 1.2 pF its compensation had assumed, and the crossover sat near 190 MHz.
The output capacitor went from 0.35 pF to 2 pF, which gives 68 degrees or more at every corner, a crossover of
55 to 90 MHz, and lower integrated noise.

## Voltage injection alone misread the loop
The first loop bench broke the loop with a voltage probe only and read 58 degrees where Tian's two-injection
method reads 36, because a folded cascode's output impedance is not small against S_rst and the summing node. The
loop and calloop benches use Tian's method, and a pytest checks it against a loop with a known return ratio.

## Resistive feed for vg in the noise bench
Holding vg through 1 TOhm in the window state left it 168 mV off the calibrated value, from the open cal switch's
leakage, so the OTA railed across its 1 GOhm DC path. vg is now fed through a 1 kH bench inductor, exact at DC and
open above 100 kHz, and only in the window state.

## Hold lagging the output
S_smp measured 4.3 kOhm at typical and 6.6 kOhm at ss_cold, a 7 ns time constant on the 1 pF hold, so the hold
still lagged the end-of-window ramp at the sample instant by an amount that follows the residual and the signal.
S_smp is now three times wider, 2 kOhm at ss_cold.

## Residual dumped into the output
With S_dump on the OTA output, the OTA carried the residual at the sample instant and its input sat I/Gm off vref,
so the zero-signal output moved by 2.16 mV at typical as the residual went from -3 to +3 uA, against 1.5 mV. S_dump
now takes the input to a buffered copy of vref inside the OTA cell (a flipped voltage follower with a slow error
amplifier), and S_dump became an LVT pfet, since both its sides now sit near vref.

## C_add larger than plate B's stray
With the input dumped elsewhere, the zero-signal shift still read 1.67 mV at typical, and it grew with C_add (3.41 mV
at 32 fF, 0.86 mV at 6 fF). The schematic's MIM model has no bottom-plate capacitance, so plate B's stray is only
its switches' junctions, and C_add is now a 6 fF minimum-size capacitor until the layout gives the real stray.

## First-cut cascode
The plain common-gate cascode lost 29% of a 100 nA step at 5 uA (a 55 ns input time constant with 5 pF), and its
replica gate bias, bypassed by only 0.45 pF, put 26 nA of noise into the input through the stray. The cascode is
now gain-boosted by an AC-coupled amplifier at 5 uA, with a quiet device carrying the current at 50 uA and a slow
servo setting the pad.

## Calibration loop margin at ff_hot
The calibration loop kept only 39 degrees at ff_hot with 50 uA: the inverting stage's diode load ran at 5 uA there,
so its output resistance reached 58 kOhm and, with C_hold, put a pole at 1.5 MHz under the loop's crossover. The
stage now runs its diode at 10 to 30 uA behind 12 kOhm, with 10 kOhm of degeneration, and keeps 54 degrees.

## Driver orderings at the fast corners
At ff_cold, S_rst closed only 44 ps after S1 opened, once the wider slice switches slowed the slice gates. The
reset chain's delay loads went from 35 to 75 fF and S1's from 35 to 55 fF; the smallest ordering is now 138 ps.

## Untrimmed residual at the corners
Starting vg at its typical trim left up to 10.6 uA of residual at ff_hot, so the corner runs of the residual bench
measured the shift around -10 uA, not around zero. Every frame bench now runs a 0.5 us calibration on a 50-cycle
build of the sequencer before its frames, which leaves 0.1 to 0.3 uA at 50 uA.

## Cascode servo too slow
The gain-boosted cascode's AC-coupled amplifier and its servo had nodes biased through tens of MOhm. After
power-up with the pedestal still off, the pad drifted by 0.27 V over the 600 us hold at ff_hot, and the sensor's
200 kOhm turned that into 1.3 uA of residual; after a 20 uA frame the next 100 nA step read 1.86 mV. The boost
amplifier is now DC-coupled and the servo recovers within the calibration; in calhold the residual after the hold
fell to 0.03 to 0.16 uA at 50 uA, and the step after a 20 uA frame reads 2.15 mV at tt.

## Input noise over the plan's share
The noise estimate read 16.2 nA at ss_hot. The OTA gave 8.6 nA at tt against the 4.5 nA planned, and the estimator
weighted the baseline window with the signal window's spectrum. Each window now takes its spectrum in its own
switch state, the input pair runs at 330 uA with 150/0.25 devices, and the cascode's quiet device sits in weak
inversion. The estimate, from .noise on the schematics, reads 10.6 nA at tt and 12.3 nA at ss_hot.

## Windows shortened by the input switch's driver
S_in closed two driver units after win and opened at once, so the windows were 38.9 ns long at ss and 39.7 ns at
ff, and the gain moved by 2.7% with the corner. Both edges of S_in now pass the same four-inverter chain, with a
dummy on the other side, and the step bench reads 40.02 to 40.10 ns at every corner.

## Output still settling at the sample
With 9 pF on the OTA output the loop's time constant reached 4.7 ns at ss_hot, and the output still moved
0.196 mV in the 2 ns before the sample in the residual bench. The same slow loop lost charge on the input node's
270 fF during a 20 uA frame, which read 1.83% under linear. With 6 pF the residual bench at ss_hot reads 0.013 mV
and the history bench 0.79%, and the noise estimate rises from 11.4 to 12.3 nA there.

## Twin channel on the same supply
The residual and history benches compare the channel with a twin. While both ran from one 0.5 Ohm source, the
twin's large frame moved the channel's supply, and the memory read as drift. Each channel now has its own supply.

## Hold's droop read at a loose tolerance
calhold ran at reltol = 1e-3 for the droop that cal_residual judges. At the configuration's 1e-4 the residual
moved by 0.003 uA at tt, and calhold now runs at the configuration's tolerance.

## Pad still moving after the start-up calibration
With calibration requested 1 us after the supply ramp, the pad still drifted by 1.5 mV (ss_hot) and 3.05 mV
(ff_hot) over the three frames that followed it. The cascode's servo was still bringing the quiet gate to its level,
with a time constant near 0.8 us. Calibration is now requested 4 us after the ramp, the start-up time that the
datasheet states, and the startup bench reads 0.28 mV at ss_hot and 0.56 mV at ff_hot (runs of that bench alone
with `rangeflip/sim.py` on the schematics).

## Step read across frames with the pad still moving
With the 6 pF OTA load the step output read 3.011 mV at ff_hot with a 5 uA pedestal, just over its limit, and
2.89 mV with 50 uA. The step bench took the step as the difference between frames 2 and 3 of one channel, and with
no step at all it read 0.101 mV there. The short calibration leaves 1.1 uA of residual at 5 uA at ff_hot, and the
channel has not settled from that correction by frame 2. The step is now read against a twin with the same
history and no step, in the same frame, and reads 2.887 mV there (the step bench alone, run with
`rangeflip/sim.py` on the schematics).

## Zero-signal shift on the extracted flip network
On the first extracted flip network the zero-signal output moved by -4.28 mV from -3 to +3 uA of residual at tt
(residual bench, extracted OTA and flip network). Only C_f carries the baseline's charge across the flip. Whatever
else sits between the summing side and out during the baseline keeps its share, while plate B's stray to ground
gives charge back when plate B meets the summing node. The layout put 24 fF between sum and out, 16 fF between
plate A and out and 6 fF between plate B and sum, against 14 fF from plate B to ground and C_add's 11 fF. Sum and
out now keep an empty track beside them in the drivers' channels, which took the shift to -2.81 mV, and each
plate B has a 7.5 x 2 um MIM to vss above its slice, sized from the planted-stray bench's 0.079 mV per fF. The
shift now reads 0.33 to 0.80 mV at the five corners.

## Large frame compressed on the extracted core
The 20 uA frame, within 1% of linear at every corner on the schematics, reads 2.84% low at ff_cold and 1.66% low
at ff_hot on the extracted OTA and flip network (526 mV against 541 mV). The noise bench measures 0.84 to 0.94 pF on
the extracted summing node against about 0.55 pF on the schematics, which lowers the loop's feedback factor, so the summing
node is likely further from vref during the largest ramp, and the input node's charge at that level is dumped when
S_in opens. No run has confirmed this yet, and the row stands in the pending list with its figures.

## Settling figure tripped by the clock
With the 6 pF OTA load, settle_with_residual read 1000 mV at ff_hot in the residual bench, the figure's flag for
changes that do not shrink. The four held values moved by +1, -1 and -3 uV between points 2 ns apart, which are
the clock's edges every 5 ns coupling into the hold, not settling. A change under 5 uV that reverses now counts as
it is, while a slow tail of that size keeps its sign and is still judged; pytest cases cover both.

## First frame after calibration
A 100 nA step in the first frame after the sequencer's 400-cycle calibration read -19.15 mV at ss_cold against 2.0
to 3.0 mV (first_frame bench, extracted OTA and flip network). Calibration leaves out where the inverting stage
needs it to hold vtrim, 0.48 V at ss_cold, about 0.57 V below vref. After cal fell the sequencer gave one
integrating cycle, one dump cycle and then the frame's 30 ns clear. S_rst shorted C_f and the OTA pulled out back
up on its 6 pF, but out was still 23 mV below vref and rising by 6 mV/ns when S_rst opened, so C_f began the
baseline with a charge that the signal window does not cancel. Every frame bench dropped the frames straight after
calibration, so none of them saw it. The clear after calibration was made 13 cycles long (23 since the next
entry). In copies of the deck on a
51-cycle build at ss_cold, 3, 5, 10 and 20 added cycles left out 56, 36, 20 and 9 uV from its level in later
frames at the end of that clear, and the step read 2.08 to 2.10 mV in each. We took 10 cycles for margin.
first_frame reads 2.084 mV at ss_cold with the 400-cycle build (signoff sim) and 2.07 to 2.72 mV at the five
corners in the CI run.

## Hold left over a park and calibration
After a park at a 5 uA pedestal, a 100 nA step in the first frame after calibration read 1.954 mV at ss_hot against
2.0 to 3.0 mV (parked_first_frame bench, extracted OTA and flip network, signoff sim); later frames read 2.08 mV.
S_smp stayed open through the park, the calibration and the clear after it, so the hold kept its parked level,
0.27 V at ss_hot. At edge 13 of the first frame S_smp put that 1 pF on out under S_rst, and the OTA had three
cycles to pull it up by about 0.8 V. In copies of the deck at ss_hot with no step, the first frame's zero level
sat 0.15 mV above the third's. With S_smp closed in the 13-cycle clear after calibration that fell to 0.05 mV,
and the step read 2.04 mV. What was left came from the pad, 0.035 mV above its later level at the first baseline
and still falling, and from the OTA's gain-boost node, 3 to 4 mV off through that baseline, both still settling
from calibration. Ten more cycles of clear left 0.036 mV, and the step read 2.07 mV at ss_hot and 2.36, 2.08,
2.70 and 2.69 mV at tt, ss_cold, ff_cold and ff_hot, within 0.02 mV of later frames at each. The first_frame and
startup benches calibrate with the hold at a sample already, and the frame benches drop the first frames after
calibration, so none of them saw it. The clear after calibration now lasts 23 cycles, with S_smp closed for the
first 20. parked_first_frame reads 2.075 mV at ss_hot (signoff sim) and 2.08 to 2.70 mV at the five corners in
the CI run of that version. In the same run the 20 uA frame's error at ss_hot rose from 0.80% to 1.04%. The next
two CI runs, which changed only the solver, the largest step and the clock's pad capacitor, read 0.77% and 0.68%
there, and a copy of the history deck at ss_hot with S_smp open through the 23-cycle clear read 0.87% against
0.77% with the same solver: the rise lies within the figure's spread from run to run, about 0.4%.

## Frame start left behind in the step bench
When the clear after calibration grew to 23 cycles, every frame time in the step bench moved by 100 ns but edge0,
the start of frame 3 for the window and ordering measurements, was written as 1065e-9 and escaped the search for
times in ns. The CI run read driver_order as -99.5 ns, orderings taken across the wrong edges. edge0 is now
1165e-9.

## Decks past the time-out
In the CI run of the 23-cycle clear, on the extracted core, the startup decks and the plate_stray deck ran past
signoff's default 30-minute time-out and gave no value, and the step, residual, stray and history decks took 20 to
23 minutes each; the whole run took 8511 s. These six benches now have 60 minutes. That was still over the 7200 s
that CI may take. A profile of a calibration deck (a copy of its signoff sim run with the extracted OTA and flip
network; ngspice's rusage and its time points) put most of the run into device evaluation at time points crowded
onto the four corners of each clock pulse, where the 50 fF pad capacitor behind the clock's 50 Ohm driver has a 2.5
ps time constant. The clock's load is now the sequencer's input alone, and the frame benches use KLU and a 1 ns
largest step. With KLU and that step, taking the pad capacitor away took a step deck at tt and 5 uA from 14371 to
7570 time points; it read 2.346 mV, against 2.347 mV with none of the three changes. The CI run with all three took
2901 s, the startup decks 992 s at most. Against the CI run before it, with KLU and the 1 ns step but the pad
capacitor still there, the step figures moved by up to 0.01 mV and the zero-signal shift by up to 0.17 mV (0.38 to
0.55 mV at tt, all within 1.5 mV). That shift is the difference of two channels' outputs after ramps of about 70 mV,
so where the time points fall on those ramps likely moves it; no run has shown which.
