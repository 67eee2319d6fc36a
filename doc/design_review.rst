Design review
=============

The plan was reviewed twice before and during the first transistor-level build. Each reviewer worked concrete cases
through the plan by hand and reported only faults that could be shown. The table keeps each case that held, what
was done about it, and the bench or run that shows it. Rows 1 to 11 come from the first review, rows 12 to 14 from
the second, rows 15 to 28 from a review of the first complete transistor-level channel and its drawn core, and rows
29 to 32 from later runs of that channel. Where a row says a bench covers it, that bench is run by ``signoff run
signoff/rangeflip.toml`` in CI at every corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - 1
     - At ss_cold and 1.62 V a summing node at 0.58 vdd sits in the dead band of a transmission gate, so S_rst and
       the slice switches barely conduct and S_rst's resistance puts a pole inside the OTA loop.
     - blocking
     - vref at 0.65 vdd. Switches on the summing node are pfet_01v8_lvt with the well on the summing node; switches
       on out and hold are LVT transmission gates.
     - ``loop`` (Tian's method through the real S_rst, summing-node and output loads, clear and flattop) and
       ``switches`` (on-resistance of every switch at vref, table in the datasheet).
   * - 2
     - A baseline that ends on a charge cut and a signal that ends on a voltage sample, with the residual still
       flowing, shift the output by 8 to 20 mV over the residual range and take 7 to 8% off the step.
     - blocking
     - Steering pair: S_in takes the input into the summing node for exactly the two windows, S_dump takes it
       elsewhere at all other times, and the loop settles for a cycle with no input current before the cut and
       before the sample.
     - ``residual`` and ``step``; both print the output's movement in the 2 ns before the sample (``settle_mv``)
       and ``step`` prints both window lengths as S_in makes them.
   * - 3
     - In the half cycle after S1 opens, out swings open-loop while a plate floats, and the plate strays carry
       3 to 9 mV into the flipped charge.
     - blocking
     - No input current at the cut. S2 and C_add open, then S1, then S_rst closes, one driver delay apart, made by
       the transistor-level drivers.
     - ``residual``; ``step`` prints ``driver_order_ps``, the smallest of the eight sub-cycle orderings;
       ``plate_stray`` shows C_add's cancellation against a planted stray (row 27).
   * - 4
     - If the input is steered in after S3 closes, the input node jumps by the flipped baseline and its charge
       enters C_f.
     - blocking
     - Steer in while out still sits at vref, then close S3 one driver delay later.
     - ``residual``; the ordering is part of ``driver_order_ps`` in ``step``.
   * - 5
     - At ss and 50 uA, vg is 1.2 to 1.4 V. An nfet cal switch stops conducting, and a pfet one leaks with about
       1 V across it when vtrim follows out during the train.
     - blocking
     - LVT transmission-gate cal switch. The inverting stage holds its own input when cal falls, so vtrim stays
       parked at the calibrated vg and the open switch has almost nothing across it.
     - ``calhold`` at every corner and both pedestals; ``make hold``.
   * - 6
     - A calhold bench that starts in calibration at t = 0 balances the pedestal in the operating point, so a switch
       that never conducts still reads a small residual; a clock stopped in a window rails the output.
     - could pass falsely
     - ``calhold`` starts from frames, once with vg at 0 V and once about 2 uA below balance, enters calibration
       through cal_req, parks the sequencer in the clear before the clock stops, and reads the residual from the
       pedestal's own return against the sensor current.
     - ``calhold`` (``residual_ua`` for both starts, ``out_margin_v`` held at 0.1 V or more by a row of the
       project's own). The planted fault ``fault_cal_switch_open`` leaves the cal switch open (row 25).
   * - 7
     - Calibration at gain 1 integrates on 1.6 pF, which raises the calibration loop's gain fourfold.
     - degrades margin
     - cal selects all four slices in the flip network.
     - ``calloop`` and ``calhold`` run in the calibration state, with cal driving the slice selects.
   * - 8
     - In the integrating state the summing node has no DC path, so the noise operating point rails the OTA.
     - unmeasurable
     - The operating point is first taken in calibration, where the real loop cancels the residual. The window
       state is then solved with the cal switch open, vg fed at exactly the calibrated value through a bench
       inductor that is open above 100 kHz, and a silent 1 GOhm across C_f. The estimator prints the calibration
       loop's own effect apart.
     - ``noise`` and the pytest cases of ``rangeflip/noise.py``.
   * - 9
     - At ss_hot and 5 uA, the cascode's input resistance loses 3.5% to the sensor's 200 kOhm and the pad's
       settling loses up to 17% more.
     - blocking at 5 uA
     - Gain boosting on the cascode gate.
     - ``step`` at both pedestals and every corner; ``stray`` between 0.5 and 5 pF.
   * - 10
     - A degeneration sized for 0.5 V at nominal drops 0.57 V at the res-high corner.
     - degrades noise margin
     - Sized for at most 0.5 V at res high: units of at most 3.6 uA on 120 kOhm, the code picking the number of
       units.
     - ``calloop`` prints ``degeneration_v`` at every corner and both pedestals, held to 0.5 V by a row of the
       project's own.
   * - 11
     - A 600 us hold at a frame's time step takes millions of steps, and the plan counted no runs per row.
     - threatens CI time
     - The hold runs at a 0.5 us maximum step after the clock stops; the offset bench is one clear and one frame.
     - CI prints each bench's run time.
   * - 12
     - With S_dump into out, the OTA carries the residual at the sample instant, its input sits I/Gm off vref, and
       the zero-signal output moves by that amount as the residual goes from -3 to +3 uA.
     - blocking
     - Holds: a ``residual`` run on the schematics at tt read 2.16 mV with the dump on out. S_dump now takes the input to a buffered copy of
       vref inside the OTA cell, so the OTA carries the residual only inside the windows, where it cancels.
     - ``residual`` at every corner.
   * - 13
     - After a 20 uA frame the hold sits 0.5 V below vref; if S_smp closes as the signal window opens, that charge
       reaches the summing node and disturbs a following 100 nA frame by more than its signal.
     - could pass falsely
     - S_smp closes at edge 13, while S_rst holds out at vref, so the old sample is gone before edge 16.
     - ``history``: a 100 nA frame after a 20 uA frame, held to the step output's 2.0 to 3.0 mV by a row of the
       project's own at tt.
   * - 14
     - Noise spectra taken with the calibration loop closed lose the pedestal and cascode noise that the loop
       suppresses inside the trapezoid's band.
     - could pass falsely
     - The figure comes from the window state with the cal switch open (row 8); the closed-loop spectrum is only
       printed beside it.
     - ``noise`` (``inoise_na`` from the open state, ``inoise_cal_na`` and ``cal_loop_effect_na`` apart).
   * - 15
     - input_noise was missed at ss_hot (16.2 nA) and ff_hot (15.4 nA). The OTA gave 8.6 nA at tt against the
       plan's 4.5 nA, and the estimator weighted the baseline window with the signal window's spectrum.
     - blocking
     - Each window takes its spectrum in its own switch state. The OTA's input pair is 150/0.25 at 330 uA, and the
       cascode's quiet device runs in weak inversion. The bench measures the summing-node, input-node and hold
       capacitances for the sampled terms.
     - ``noise`` at every corner, with each block's share printed (``*_share_na``).
   * - 16
     - residual_shift was missed at ss_hot (1.50 mV) and close to its limit at ss_cold (1.33 mV). Plate B takes
       a charge at the cut that follows the flipped baseline, and with S2 as a transmission gate its two halves
       let go at different output levels, so the charge was not linear in the residual. At the slow corners the
       output had not settled at the sample either (row 18).
     - blocking
     - S2's nfet opens with the window at edge 10, so the cut opens the pfet alone and plate B's charge is linear
       in the output. C_add (2 x 2) takes the linear part away. The output settles before the sample (row 18).
     - ``residual`` at every corner, which also prints the settling of both channels.
   * - 17
     - The windows that S_in made were 38.9 ns long at ss and 39.7 ns at ff, since S_in closed two driver units
       after win and opened at once. The gain moved 2.7% with the corner on top of the MIM's spread.
     - degrades step_output margin
     - Both edges of S_in pass the same four-inverter chain, with a dummy load on the other phase.
     - ``step`` prints ``baseline_ns`` and ``signal_ns``, held to 39.8 to 40.2 ns by rows of the project's own.
   * - 18
     - The output still moved 0.05 (tt) to 0.37 mV (ss_hot) in the 2 ns before the sample. With 9 pF on the OTA
       output the loop's time constant reached 4.7 ns at ss_hot.
     - degrades step_output and residual_shift
     - The sequencer gives the loop two cycles with no input current before the cut and before the sample, and the
       OTA's output capacitor is 6 pF.
     - ``step`` and ``residual`` print ``settle_mv``, the settling left at the sample from the last steps of an
       exponential fit, held to 0.1 mV by rows of the project's own.
   * - 19
     - After a 20 uA frame a 100 nA step read 3.54 mV at ss_cold against 2.19 mV after a quiet frame. The
       20 uA frame was compressed by 5%, the summing node rose 50 mV above vref, and vbp took 100 ns to recover.
     - blocking at ss_cold
     - Clamps on the folding nodes and slew paths at the output keep the OTA out of its rails in a large frame,
       and the faster loop (row 18) loses less charge on the input node. The largest step that stays within 1%
       of linear at gain 1 is stated in the datasheet.
     - ``history`` against a twin channel at every corner: ``memory_mv`` held to 0.1 mV, ``linearity_pct`` of
       the 20 uA frame held to 1%, and ``step_after_large_mv`` to the step output's limits.
   * - 20
     - No bench started the channel from a supply ramp. The cascode's servo pulled its quiet gate with about
       0.25 nA on 6.6 pF and could take milliseconds to reach its operating point.
     - blocking
     - The quiet gate has a start path that pulls it with 20 times the boost device's excess current and a floor
       that stops it. Calibration is requested 4 us after the ramp (the start-up time in the datasheet).
     - ``startup``: ramp from 0 V with no preset node, calibration through cal_req, then a step frame, with rows
       of the project's own on the step, the residual and the pad's drift.
   * - 21
     - Stability was shown for the OTA and the calibration loop only. The cascode's boost loop, its servo and
       the dump buffer inside the OTA are feedback loops too.
     - could hide an oscillation
     - Lead network at the boost output and break resistors at each loop's cut for Tian's method.
     - ``cascode_loop`` and ``dump_loop`` at 5, 25 and 50 uA with 0.5 and 5 pF, held to 45 degrees by rows of
       the project's own.
   * - 22
     - The pedestal's degeneration reached 0.5015 V at ff with high resistors at 85 C for codes at multiples of
       3.6 uA, and the row ran only at 5 and 50 uA. The branches are binary-weighted where the specification names
       an R-2R array.
     - degrades noise margin
     - Unit resistors of 176 um. The datasheet explains why binary branches of unit resistors serve as the R-2R
       array, and what that costs.
     - ``calpoint`` at 5, 46.8 and 50 uA prints ``degeneration_v``, held to 0.5 V by a row of the project's own;
       the crossed corners add res high with ff and a code at 25 uA.
   * - 23
     - The locked corners never cross process, supply and the passives' corner.
     - could hide a failure
     - Each block's shortest bench at ss with 1.98 V, ff with 1.62 V, sf, fs and the passives against the
       transistors, at -40 and 85 C.
     - ``make crossed`` (outside CI), table in the crossed-corners document.
   * - 24
     - calhold ran at reltol = 1e-3 for the droop that cal_residual judges.
     - could pass falsely
     - calhold runs at the configuration's 1e-4; the residual moved by 0.003 uA at tt.
     - ``calhold`` at every corner.
   * - 25
     - No planted circuit fault showed that the calibration rows can fail.
     - could pass falsely
     - ``fault_cal_switch_open`` swaps the cal switch's gates in a copy, which leaves the switch open.
     - ``signoff run`` reruns ``cal_point_residual`` (``calpoint``, a short bench) with the patch and expects it to
       fail.
   * - 26
     - A script wrote the schematics from netlists, which left LVS nothing designed to read against.
     - blocks LVS review
     - The script is gone. The OTA's and flip network's schematics were redrawn by hand, with wires on the signal
       path, labels for supplies and long nets, and the drivers grouped by phase.
     - LVS in ``signoff run`` of ``signoff/ota.toml`` and ``signoff/flip_network.toml``.
   * - 27
     - C_add was sized on schematics, where the MIM has no bottom-plate capacitance, so its cancellation of plate
       B's stray was never shown.
     - could pass falsely
     - The C_f array's metal3 bottom plates are on plate A, which the output drives in the signal window, and the
       capm top plates on plate B. On the extracted core the couplings between the summing side and out held
       more charge than C_add was meant to remove, so sum and out keep empty tracks beside them, and a trim MIM
       from each plate B to vss makes up the rest (design failures, zero-signal shift on the extracted flip
       network).
     - ``plate_stray`` at tt: pairs of channels with a 2 x 2 MIM planted on plate B and with a second C_add
       across C_add, ``cancel_ratio`` held to 0.8 to 1.25 by a row of the project's own.
   * - 28
     - No planted layout fault showed that drc and lvs can fail.
     - could pass falsely
     - ``fault_layout`` patches a copy of the OTA's script so that the input pair's end dummies lose the strap
       that shorts them.
     - ``signoff run signoff/ota.toml`` applies the patch, rebuilds the layout and expects lvs to fail.
   * - 29
     - A 100 nA step in the first frame after calibration read -19 mV at ss_cold, since out was still returning
       from its calibration level when S_rst opened.
     - blocking
     - The clear after calibration lasts 23 cycles, not 3.
     - ``first_frame`` at every corner.
   * - 30
     - The datasheet left the ADC's sample time open, and from edge 6 the next baseline's ramp couples into the
       hold, missing residual_shift at ff_hot.
     - degrades residual_shift
     - The ADC samples between edges 2 and 6.
     - ``residual`` reads the hold just after edge 2.
   * - 31
     - Parked at 5 uA, a step in the first frame after calibration read 1.95 mV at ss_hot: the parked
       hold reached out at edge 13.
     - misses step_output
     - S_smp follows out in the clear after calibration.
     - ``parked_first_frame``, every corner.
   * - 32
     - A whole CI run took 8511 s against the 7200 s it may take. Half the frame decks' time points sat on the
       corners of the clock pulse, where a 50 fF pad capacitor gave the clock a 2.5 ps time constant.
     - threatens CI time
     - The clock's load is the sequencer's input alone; the frame benches use KLU and a 1 ns largest step.
     - The CI run of that version: 2901 s; the step figures within 0.01 mV of the run before, the zero-signal
       shift within 0.17 mV.
