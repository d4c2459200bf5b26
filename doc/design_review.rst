Design review
=============

The plan was reviewed before any circuit existed, and a second reading of the
plan and the specification added two cases later. Each finding below gives
its failing case, its severity, the fix we carry in the design, and the test
or signoff run that would fail if the fault came back. Rows named
``bench.figure`` are signoff rows of ``signoff/vetfold.toml``, run at every
corner unless the row says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - DR1
     - A trim current at the folding nodes meets the signal after the boost,
       so it is divided by alpha gmB roA at the input. A range of 24 mV would
       need close to 1 mA.
     - high
     - The DAC steers into the splitter sources (trim_p, trim_n), where a
       current refers to the input as I/gm_in.
     - ``top.offset_raw_mv`` and ``top.offset_mv`` over 5 mismatch samples
       a corner, ``blk_dac`` for the unit and the steps
   * - DR2
     - During calibration the integrating capacitors close the loop through
       the input short, so the outputs ramp and keep the last decision's
       rail. A trial read from an unbalanced start takes the old sign.
     - high
     - Each bit opens with one clock of int_reset, so every decision starts
       from balanced outputs. 6 clocks a bit since R3, 45 in all.
     - ``tests/test_sequence.py`` (decision order in Icarus),
       ``logic_seq.cal_clocks``, ``top.cal_clocks``, ``top.offset_mv``
   * - DR3
     - A sign-only search leaves the residual between zero and one step on
       one side. At ss_85C_1v08 the step is about 1 mV, so a 1.02 mV offset
       can stay uncorrected.
     - high
     - The search runs with trim_half high, then drops it, which moves the
       level by half a step.
     - ``tests/test_sequence.py`` sweeps offsets across each step,
       ``logic_bench`` puts them either side of every decision level around
       the model, ``top.offset_mv`` at ss_85C_1v08
   * - DR4
     - The gate leakage of the lv devices at VC moves the output common mode
       by volts through a teraohm fixture, so open-loop benches measure a
       railed operating point.
     - high
     - The open-loop fixture drives VC through 1 MOhm from the CMFB's steady
       state and each open-loop bench prints nothing unless the output common
       mode is within 20 mV of vcm_out.
     - ``ota_ac``, ``ota_loop``, ``ota_noise`` at every corner, which void
       rather than pass at a railed operating point
   * - DR5
     - Three non-dominant poles at 1 GHz cost 32 degrees with the unity-gain
       frequency near 190 MHz, leaving 50 against 55.
     - high
     - Each non-dominant pole at least 10 times the 2 pF unity-gain frequency
       of its corner.
     - ``ota_ac.pm_deg`` at every corner
   * - DR6
     - With CA at 2 pF, gmB must be small and roA of T6 is low, so the boost
       gives 9 dB and the gain stays near 75 dB.
     - high
     - CA of 4 to 8 pF a side with gmB to match, sized from the tables' roA
       of T6 at its real drain voltage.
     - ``ota_ac.dc_gain_db`` at every corner, ss_m40C_1v08 first
   * - DR7
     - T2a carried only the difference between the folding current and T2b,
       so a few percent of error in T2b moved the zero and slowed settling,
       and 12% turned T2a off.
     - high
     - T2a carries at least 0.1 mA and the zero sits near wc/3.
     - ``integrator.settle_ns`` at ss_85C_1v08, ``ota_ac.dc_gain_db``
   * - DR8
     - The DAC current flows down through Tin. With the tail held at the
       splitter's current, it starved the splitter and railed VA.
     - medium
     - The tail carries the splitter's 0.7 mA plus the DAC's 0.125 mA.
     - ``top.power_mw`` at typical, the operating point of ``ota_ac``
   * - DR9
     - An offset found by a DC search after the transient loses the charge on
       Cc, Cs and Ci and measures another bias point.
     - medium
     - Offset is the integrator's mean step per cycle with zero input inside
       the same transient, since Cs equals Ci.
     - ``top.offset_mv``, ``top.offset_raw_mv``, ``tests/test_figures.py``
   * - DR10
     - With the divider held in reset the CMFB never ran during the wait, and
       the output common mode sat far from vcm_out at ss_m40C_1v08.
     - medium
     - rst_n is low only during the supply ramp. The logic waits 60 clocks
       with the divider running before cal_en.
     - ``startup.settle_us`` at every corner, ``tests/test_sequence.py``,
       ``logic_reset`` (every output known from the fall of rst_n)
   * - DR11
     - A transmission gate near 0.54 V at 1.08 V, ss, -40 C has both devices
       in weak inversion. int_reset left 0.12 V and the transfer switches
       slowed settling.
     - medium
     - Mid-supply switches in the signal path are bootstrapped, each with a
       stated resistance at that corner.
     - ``blk_boot.boot_ron_ohm`` and ``blk_cal_switch`` at ss_m40C_1v08,
       ``integrator.settle_ns``
   * - R1
     - With a steady 1 V differential input during calibration, each phi2
       still moved Cs times the input into the summing nodes. Through the
       1 kOhm input short this shifted the trim level by about 5 mV, and a
       bench with zero input during calibration did not show it.
     - high
     - The summing-node switches of Cs open while cal_en is high (phi2 AND
       NOT cal_en), and the CMFB phases keep running. The top benches apply
       full scale during calibration and zero before the offset is measured.
     - ``offset_full_scale_calibration`` (``top.offset_mv`` at
       ss_m40C_1v08), ``offset_calibrated`` at every corner
   * - R2
     - The offset is a signed mean step with only an upper limit, so a sample
       left at -3 mV would pass.
     - high
     - The extractor reports the magnitude of each run's mean step, before
       signoff picks the worst sample. The model's settling error is to be
       defined as a magnitude too.
     - ``tests/test_figures.py`` with a negative known answer, and
       ``tests/test_model_fit.py`` for the model's settling error, a
       magnitude in both orders
   * - R3
     - In ``top`` at tt_27C_1v20, sample 4, the search dropped bit 1 at
       trial 34, whose residual was +0.15 step. After a trial that railed
       the outputs, vod jumped 100 to 340 mV toward the previous sign when
       int_reset released, so a residual of up to one step against the
       previous decision was read wrong. Sample 4 ended at 0.47 mV where
       code 34 would leave 0.25 mV, and a second draw at ss_85C_1v08 left
       0.81, 0.75 and 0.72 mV.
     - high
     - VA stayed apart on CA through the reset. A transmission gate shorts
       the VA nodes while int_reset is high, the input short is 40 um
       (0.9 kOhm at ss_m40C_1v08), and a trial develops for 4 clocks.
     - ``cal_decision_after_rail`` at every corner (a railed trial, reset,
       then half a step the other way, both orders), which gave no value at
       ss_m40C_1v08 in the CI run and stands on the pending list,
       ``top.search_wrong_decisions`` (0 in all 24 runs),
       ``offset_calibrated`` over 5 samples a corner
   * - R4
     - The output common mode settled 10 to 21 mV from vcm_out at three
       corners, against the 10 mV band of ``startup``.
     - medium
     - T0 at L 2 um, so the tail no longer follows the summing nodes in
       phi1. Read clear of the switches' kick, phi1 still ended 10.3 mV low
       at ff_m40C_1v32, from kicks of vcm_in, which now has 8 pF.
     - ``startup`` at every corner, ``tests/test_figures.py`` on the
       reading before the edge
   * - R5
     - The discharge cascode of ``boot_switch`` saw about 1.6 V for a moment
       at switch-off, and no row judged device voltages.
     - high
     - The rating is 1.65 V (SG13G2 Process Specification, sections 2.1 and
       2.2). The cascode is 4 um and the lower device 0.6 um, so its source
       stays up until the gate has fallen.
     - ``switch_device_voltage`` (``blk_switch_stress.device_v_max``) at
       every corner, the fault ``discharge_cascode_gate``
   * - R6
     - CI took 87 minutes and 578 CPU-minutes on 8 cores and ended FAIL,
       since the integrator runs met their 10 minute bound. It could not
       finish on 2 cores.
     - high
     - The DAC's unit sources are one device a bit, the integrator steps at
       1 ns over 5.5 us, the top benches save only what a figure reads, the
       search develops 4 clocks in place of 8, and the benches simulate the
       extracted core with its fingers merged into the schematic's devices,
       and CI gives ngspice's heap huge pages. Wider tolerances stopped runs
       with a time step too small, at phase_gen's slowly ramping delay
       nodes. With ideal phases the same decks took them without a stop.
       R9 carries the rest.
     - the README's CPU-minutes and 8-core time of the CI run, each bench's
       ``minutes`` bound
   * - R7
     - The first cut met its rows with 2 dB and 3 to 4 deg to spare, too
       little for the wiring that the drawing adds.
     - medium
     - T2a 80 um, T2b 180 um, CA 9.6 pF a side. Settling pays for it (see
       the notes).
     - ``ota_ac`` and ``ota_cm`` on the extracted core at every corner
   * - R8
     - The search's own residual differed from the offset measured in
       operation by 0.2 to 0.5 mV in the samples.
     - medium
     - The gap lay in switches whose charge reaches Ci in operation and never
       reaches the OTA during the search (R11). What is left is the search's
       view of the transfer switches, and
       stands on the pending list with its figures from the CI run.
     - ``top.search_raw_mv`` beside ``top.offset_raw_signed_mv`` at every
       corner and sample, the README's line of the one against the other,
       ``blk_phase.phi2e_lead_ns`` (transfer_phase_lead)
   * - R9
     - CI took 203 to 338 CPU-minutes on 8 cores, so a machine of 2 cores
       could not finish it within 120 minutes.
     - high
     - phase_gen's delays are kit delay gates whose nodes switch within
       0.35 ns, and the benches with the logic run at xtrtol 7 with a
       largest step of 2 ns, which halves a top run. The integrator runs at
       reltol 1e-3 (Design notes).
     - the README's CPU-minutes and 8-core time of the CI run, each bench's
       ``minutes`` bound, ``phase_node_transition``
       (``blk_phase.phase_slowest_transition_ns``) at every corner
   * - R10
     - The integrator's step at ss_85C_1v08 settled in 59.0 ns against 60,
       overshooting about 20% at 12 ns and ringing near 16 MHz. Only the
       core is drawn, so the switches' and the integrator's wiring will add
       load at the summing nodes.
     - high
     - Open, for the drawing of the switches. The new phase generator and
       tolerances left settling at or below its earlier figure at every
       corner (README).
     - ``settling`` (``integrator.settle_ns``) at every corner
   * - R11
     - A draw of eight samples with 3.20 mV of raw offset at ff_m40C_1v32
       ended at 1.04 mV after calibration, over the 1 mV row, while CI's
       five draws stay under 0.75 mV raw. A draw of 16 (seed 2612) ended at
       0.97 mV, and its per-part screen put 0.45 mV of that sample's 0.68 mV
       gap in the bottom-plate switches and 0.23 mV in the transfer switches.
       No part of the OTA carried more than 0.04 mV.
     - high
     - One switch of five fingers shorts the bottom plates and small
       transmission gates hold their common mode. With 2 um bootstrapped
       switches there, the same draw's gap went from 0.243 to 0.175 mV rms and
       its worst calibrated offset from 0.969 to 0.546 mV. A draw of 30 with
       the gates (seed 2701) ended at most 0.382 mV from up to 3.44 mV raw.
       The transfer switches' length term is left (0.05 mV a nanometre), and
       three ways of taking it out are recorded (Design notes).
     - ``cal_range`` at ff_m40C_1v32 (``cal_range_switch`` pending),
       ``offset_calibrated`` over 5 samples a corner, ``make offset-draw``
       (30 samples, seed 2701, whose table is ``doc/offset_draw.rst``)
   * - R12
     - The eight zero-input cycles of the raw offset began at 3.35 us while
       start-up at ss_85C_1v08 took 3.46 us.
     - low
     - The logic waits 60 clocks, so the cycles begin at 4.35 us, at least
       0.5 us after start-up at every corner. Calibration still takes 45
       clocks from cal_en.
     - ``startup`` at every corner against the cycles' start, ``tests/test_sequence.py``,
       ``tests/test_sequence_copies.py``, ``logic_calibration_clocks``
   * - R13
     - The README's first command, ``make top``, started six top runs for one
       plot and needed packages that only CI installed.
     - low
     - ``make top`` runs the nominal run alone (``--samples 0``), and ``make
       deps``, which both it and ``.ci/run`` take, installs the packages.
     - ``.ci/run`` in a fresh clone, ``make top`` from a fresh clone

Review of the plan for calibration across the trim range
--------------------------------------------------------

The plan for the calibration across the trim range was reviewed before the
work began. Each finding below gives what we did with it and the run that
shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - Our answer and run
   * - C1
     - A weighting of the VA path alone cannot give the measured gap: much
       of it does not scale with the offset, and the transfer switches that
       carry it are open through calibration.
     - high
     - The per-part screen came first. It found no part of the OTA weighed
       wrong by more than 0.04 mV and the whole gap in the bottom-plate and
       transfer switches. The bottom-plate term was fixed at its source, the
       transfer switches' term is left after three recorded ways (R11, Design
       notes, runs of sample 11 of seed 2612 and CI's sample 3).
   * - C2
     - The kit's MOS wrapper takes no delvto on the instance line, so an
       offset placed there is lost and the row would pass on nothing.
     - high
     - ``cal_range`` sets delvto with ``alter`` on the PSP instance inside
       the wrapper, the merged core names its devices as the schematic does,
       and ``cal_range_raw`` fails a case below half its target.
   * - C3
     - Cases in T2a or the output branch need volts of delvto to reach the
       input, and the input pair is immune to any weighting.
     - high
     - The cases are the input pair at +3 and -15 mV, T5 at +3 mV (7.3 mV of
       delvto from gm5 / gm_in), and one transfer switch at -0.5 mV, set by
       its length, since its threshold reaches the input by 1 uV a mV.
   * - C4
     - At -15 mV a 0.5 mV limit allows only about 1% of gain error, twenty
       times tighter than the specification needs.
     - medium
     - 0.5 mV up to 3 mV, 1 mV at -15 mV (``cal_range_calibrated``).
   * - C5
     - Longer fine trials alone fail in a binary search, and an early
       equaliser release brings R3 back.
     - high
     - Neither was used. The screen found no weighting term, so the
       sequence is unchanged (45 clocks, ``logic_calibration_clocks``).

Review of the shorter search
----------------------------

A reader who had no part in the change read the specification, the logic
and the VA equaliser, and nothing else, and ran no simulation. Each finding
below gives what we did with it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - Our answer
   * - S1
     - The 80 clocks might count from reset, which 95 clocks would fail.
     - high
     - The locked row counts from cal_en to cal_done, 45 clocks.
   * - S2
     - The comparator's offset refers to the input through half the old
       development gain.
     - medium
     - ``cal_decision`` gives half a step 90 mV at the strobe at
       ss_m40C_1v08 (the least of the corners), about 285 times the input.
       The 5 mV of offset sigma estimated for the comparator's input pair,
       15 mV at 3 sigma, refers to about 0.05 mV.
   * - S3
     - A trial may weight the slow VA path less than DC does, so the search
       nulls a trial offset rather than the DC one.
     - medium
     - ``top`` compares the search's residual with the offset in operation
       in every sample (R8).
   * - S4
     - The equaliser's resistance at ss -40 C 1.08 V near 0.6 V is not
       shown.
     - medium
     - ``cal_decision`` at ss_m40C_1v08 reads both orders right. No bench
       prints the resistance itself.
   * - S5
     - The equaliser's release charge on VA may be trimmed in as offset.
     - medium
     - The same comparison as S3, with mismatch in every device.
   * - S6
     - Memory left outside VA after a railed trial.
     - medium
     - ``cal_decision`` in both orders at every corner. A sweep of the
       offset in tenths of a step was not run.
   * - S7
     - The outputs may rail during the 8 settling clocks.
     - low
     - The first trial runs the same code and opens with its own reset.
       Not changed.
   * - S8
     - The last code and the drop of trim_half land under int_reset.
     - low
     - As intended, the DAC settles under reset.
   * - S9
     - The sign of trim_half.
     - none
     - ``tests/test_sequence.py`` sweeps offsets across every step.
   * - S10
     - cmp_q is taken on the edge that drops cmp_clk.
     - low
     - The comparator's NAND latch holds q through precharge. The flow
       that times the logic is not built yet and stands on the pending
       list.
   * - S11, S12, S15
     - Reset mid-search, even trial length, inverter pin order.
     - none
     - Confirmed.
   * - S13
     - Noise over the shorter window.
     - low
     - About 17 uV rms, an estimate from the input noise row.
   * - S14
     - The equaliser's leakage in operation.
     - low
     - It sits in ``ota`` outside the drawn core, and every OTA row runs
       with it.

Review of the real-number model
-------------------------------

A reader who had no part in the model read the specification, the model,
its step bench, the model bench and its decks, the integrator and OTA
netlists, the logic and the fit's tests, and the model bench's runs at the
four corners. It ran its own small checks, ngspice runs of a few seconds and
the model in Icarus, and did not run the transistor integrator, the logic
bench, the records, the faults or the extracted layout. Each finding below
gives what we did with it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 46

   * - Id
     - Finding
     - Severity
     - Our answer
   * - M1
     - The open-loop bench held the CMFB in phi1, so c_b counted 0.3 pF of
       switched capacitors that sit off the outputs in the transfer. With
       the CMFB in phi2 the model settled 9.8 to 12.7% early.
     - high
     - The OTA bench now holds the CMFB in phi2 with the top's comparator,
       input short and wires. The model gained an output stage whose
       outward current falls from v_knee to v_rail, fitted to the
       open-loop rise up to 0.9 V, and the transfer switch's turn-on t_on
       (Design notes, agreement that rested on the wrong output load).
       ``model_agreement`` at every corner.
   * - M2
     - A factor of 2 in the slew or boost limit of the SystemVerilog model
       still passed the row, and no test ran the model itself.
     - medium
     - ``tests/model_tb.sv`` gives the model known answers (a sampled step,
       the trim's sign and size through its ramps, the comparator,
       int_reset), and ``tests/test_model.py`` holds the model's step
       within 10 mV and its settling within 2% of the same equations in
       numpy. Both planted factors of 2 fail it.
   * - M3
     - The slew was fitted from 0.1 to 0.5 V only, and above 0.5 V the
       model rose 1.4 to 2.3 times faster than the transistors.
     - medium
     - v_knee is fitted to the rise from 0.5 to 0.9 V (M1).
   * - M4
     - A poor open-loop fit passed silently, 19 deg off with a pole at
       80 MHz.
     - medium
     - The fit fails beyond 1.5 dB or 5 deg within its band, or with the
       non-dominant pole below the zero. ``tests/test_model_fit.py`` plants
       the pole at 80 MHz and a right-half-plane zero.
   * - M5
     - Settling at 0.1% jumps where a ring peak meets the band. At
       ff_m40C_1v32 the transistors' third peak reads 0.94 mV against a
       1 mV band, and the model's ring is about half the transistors'.
     - medium
     - The row's measure is the specification's. The bench prints both
       settling times and the fit, and the README states the smaller ring
       as what the model leaves out. Not changed.
   * - M6
     - A step that is not a whole number of picoseconds rescales time
       silently.
     - low
     - The model stops at start-up on such a step.
   * - M7
     - The transistors' transfer starts 0.14 to 0.38 ns after phi2, the
       model's at once.
     - low
     - t_on, from the switch deck (M1).
   * - M8
     - The transistors' final value holds the summing switches' kick on
       phi2e, which the model has not.
     - low
     - At most 0.3 ns today. Not changed.
   * - M9
     - c_sum was measured with the transfer switch off and without the
       plate network.
     - low
     - Now measured with the switch on and the plate network beyond it,
       56 fF at tt_27C_1v20.
   * - M10
     - The boost fit took the feedforward current as linear while the
       model limits it.
     - low
     - The boost limit is fitted again with the fitted i_slew, and i_slew
       after it.
   * - M11
     - r_va_eq, the phases and the comparator offset are fixed, and the
       printed gm_in was gm_ff over (1 - alpha), not the pair's own gm.
     - low
     - The model says which values are fixed and why. The bench prints
       gm_ff_ms, the fitted value.
   * - M12
     - Dropping 2 pi from the capacitance reader, or the sums of the switch
       path, passed every test.
     - low
     - Both have known-answer tests now.
