# rangeflip

rangeflip is one pixel's current readout channel for a current-output X-ray pixel sensor, in SKY130. It runs from
one 1.62 to 1.98 V supply over -40 to 85 C and resolves a 100 nA current step inside a 200 ns frame. A single OTA
forms a trapezoidal weighting function by flipping its feedback capacitor between a 40 ns baseline integration
and a 40 ns signal integration, so the sensor's standing current cancels and the output holds only the step.
Between bunch trains the same OTA trims a pedestal current source that sinks the sensor's standing current.

```
 sensor ──in──[cascode]──iin──┬──S_in──sum──[flip_network: S1..S4, C_f x4, C_add, S_rst]──┐
 (I, 200k, C_stray)           │            (-)                                            │
                              ├──S_dump──> dump (buffered vref)                           │
                  [pedestal]──┘            [ota]──out──────────────────────────────────┴──S_smp──hold──> ADC
                   vg on C_hold             (+) vref                 │
                        ^                                            └──[inverting_stage]──vtrim
                        └──────────────── cal switch (LVT gate) ─────────────────────────────┘
   ibias 10 uA ──> ota (master mirror, vbn, vref)      clk 100 MHz ──> [sequencer] ──> phases ──> drivers in flip_network
```

## Results

Figures from the run of `.ci/run` on a clean clone of the version that brought KLU, a 1 ns largest step and a clock
with no pad capacitor to the frame benches (`signoff run` on each configuration), worst case over the five corners
of the specification (tt; ss at 1.62 V, -40 and 85 C; ff at 1.98 V, -40 and 85 C) unless the row says otherwise.
The OTA and the flip network are simulated from their extracted layouts, and the cascode, pedestal and inverting
stage from their schematics.

| row | limit | result | status |
|---|---|---|---|
| 100 nA step output, tt, 50 uA | 2.0 to 3.0 mV | 2.35 mV | met |
| 100 nA step output, every corner, 5 and 50 uA | 2.0 to 3.0 mV | 2.07 to 2.71 mV | met |
| zero-signal shift, residual -3 to +3 uA, hold sampled before edge 6 | 1.5 mV | 0.03 to 0.86 mV | met |
| step change, 0.5 to 5 pF stray | 5% | 0.07 to 0.43% | met |
| 100 nA step in the first frame after calibration, every corner, 50 uA | 2.0 to 3.0 mV | 2.07 to 2.71 mV | met |
| 100 nA step in the first frame after calibration from a park, every corner, 5 uA | 2.0 to 3.0 mV | 2.08 to 2.71 mV | met |
| input noise, 5 pF, 50 uA (estimate from .noise) | 15 nA | 10.5 to 12.6 nA | met |
| zero-signal sigma, 30 fixed seeds, tt | 2 mV | 1.40 mV | met |
| residual after 4 us calibration and 600 us hold | 1 uA | 0.01 to 0.19 uA | met |
| power at tt, sensor and pedestal excluded | 1.1 mW | 0.93 mW | met |
| OTA phase margin, clear and flattop | 60 deg | 62.7 deg | met |
| calibration loop phase margin, 5 and 50 uA | 45 deg | 57.0 deg | met |
| sequencer bench failures and unknown outputs after reset (Icarus) | 0 | 0 and 0 | met |
| OTA alone, phase margin on its extracted netlist | 60 deg | 62 to 66 deg | met, DRC and LVS clean |
| flip network alone, smallest driver ordering on its extracted netlist | 100 ps | 159 ps | met, DRC and LVS clean |
| model agreement, INL, sequencer flow | | not built | open |

Of the project's own rows, each guarding a case from the design review, all are met but one: the 20 uA frame at
gain 1 is compressed by 3.31% at ff_cold and 1.87% at ff_hot on the extracted core, against 1%, and stands in
`signoff/pending`. Noise is an estimate from .noise weighted by the trapezoid plus closed-form sampled kT/C terms,
since ngspice has no periodic noise analysis. What is not met or not built yet is listed in `signoff/pending`, and
`doc/datasheet.md` gives the details. The run took 2901 s on 8 cores, over CI's 30-minute aim, mostly in the
startup, step and calhold benches on the extracted core.

## Sign-off

The project needs `signoff`, the sign-off tool installed on the project's machines. `signoff run
signoff/rangeflip.toml` runs every bench at every corner of the specification and prints a verdict as its last
line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Use

Set up and run the typical frame and the tests on a fresh machine, from a clone with the shared folder beside it:

```
python3 -m pip install numpy scipy pytest matplotlib
make typ test
```

`make typ` draws one frame at the typical corner to `build/typ/frame.png`. The test command, which CI runs, is:

```
python3 -m pytest -q tests && for config in signoff/rangeflip.toml signoff/ota.toml signoff/flip_network.toml; do signoff run $config; done
```

`signoff/ota.toml` and `signoff/flip_network.toml` judge the drawn blocks alone: DRC, LVS, extraction and the
block's own row on its extracted netlist.

| target | what it runs |
|---|---|
| `make typ` | the whole channel for one frame at typical, with a plot of out, hold and the phases |
| `make step CORNER=ss VDD=1.62 T=-40 ISTEP=100n IPED=50u CSTRAY=5p` | the step bench at any process, supply and temperature |
| `make cal IPED=5u` | calibration of the whole channel from power-up |
| `make hold IPED=5u` | calibration, then a 600 us hold of the pedestal with the clock stopped |
| `make mc SAMPLES=30` | the zero-signal output over fixed mismatch seeds |
| `make test` | pytest |
| `make seq`, `make seq-bench` | the sequencer's tests and its Icarus bench |
| `make signoff` | the whole sign-off |
| `make core CORE_CORNER=ss_hot` | the step and zero-signal shift benches on the extracted OTA and flip network |
| `make layout` | the drawn blocks' GDS and .mag from their Magic scripts, into `build/layout` |
| `make layout-pictures` | the layout pictures in `doc/`, from that GDS with KLayout's Python module |
| `make crossed` | each block's shortest bench at the crossed corners, into `doc/crossed_corners.md` (outside CI) |

A bad argument (an unknown corner, a current or temperature outside the specification) stops the target with a
message naming what is allowed, before anything is written. `make model`, `make datasheet` and `make linearity`
are not built yet and say so.

Tools: ngspice 45 with Icarus co-simulation, xschem, Magic, Icarus Verilog, the SKY130 kit under `PDK_ROOT`,
Python 3 with numpy, scipy, pytest and matplotlib, and KLayout's Python module (`$PYTHON_EXE`) for the layout
pictures.

## Layout of the repository

| folder | contents |
|---|---|
| `xschem/` | the five leaf cells and their symbols; each schematic is the source of its cell |
| `spice/` | the channel that wires them, and the sequencer's co-simulation wrapper |
| `layout/` | one Magic Tcl script for each drawn block |
| `rtl/` | the sequencer in SystemVerilog |
| `benches/` | ngspice decks, one per figure group |
| `rangeflip/` | the noise estimator and the helpers behind the make targets |
| `tests/` | pytest cases and the sequencer's Icarus bench |
| `doc/` | datasheet, design review and design failures |
| `signoff/` | the configuration, its locked limits and the pending list |
