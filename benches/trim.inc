* rangeflip frame benches: a short calibration before the frames
* Requested during reset, it trims the pedestal at every corner: cal for 510 ns
* on a 51-cycle build of the sequencer. Frame k then has its edge 0 at
* 765 + 200 (k - 1) ns.
.model sequencer_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/sequencer_cal51.vvp"] delay=300p
.param t_calreq=1n
