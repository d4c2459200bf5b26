Design notes
============

Each note is a design failure met while building the first cut and
closing its corners: what failed, why, and what we changed. Figures are from
runs of ``signoff sim`` on the bench that the note names, at tt_27C_1v20
unless a corner is named. Before ota_core was drawn those runs were all
schematic. Once ``signoff/vetfold.toml`` gave ota_core its layout, ``signoff
sim`` put the extracted core into every bench that holds it (its run folders
hold the 248 extracted devices), so the notes from "Output common mode above
the band at ff 85 C 1.08 V" on, and those under Drawn OTA core, are on the
extracted core with every other block schematic, except where a note says
``--schematic`` or names a CI run. The crossings ran the same way.

OTA core, bias and CMFB
-----------------------

Tail current 1.13 mA instead of 0.83 mA (``ota_ac``)
   The tail mirror copied a diode whose drain sat at a different voltage
   from the tail's own drain. We bias the tail from a copy at the tail's
   drain voltage.

Branch currents off their ratios (``ota_ac``)
   Plain mirrors of short devices missed their ratios by the drain voltage
   difference. The bias mirrors are self-cascoded now.

gm_in 3.4 mS instead of 5 mS (``ota_ac``)
   Tin was in triode because its drain sat too low for its overdrive. We
   lowered the tail and Tin drain levels, then widened Tin to 88 um and
   raised T2b to 190 uA, which gives 5.4 mS.

Output common mode 40 to 50 mV off vcm_out (``ota_cm``)
   vc_ref came from a separate diode that did not track T5. vc_ref is now a
   copy of T5 on a shared source.

DC gain 75 dB at ss_85C_1v08 (``ota_ac``)
   T6's drain had too little room and roA was small. We lowered the tail
   and Tin drain, lengthened T6 to 1 um and T7 to 2 um.

Common-mode phase margin 37 deg (``ota_cm``)
   The CMFB loop met the VA pole. CA went to 8 pF, T5 to 0.35 um and T2a to
   60 um, which gives 51 deg.

Cross loop gain 0.76 to 0.78 (``ota_loop``)
   vb_ffcas held T8 too hard, so rout was low. A weaker vb_ffcas diode gives
   0.35 at typical and 0.47 at ss_85C_1v08.

Integrator settling 67 to 72 ns (integrator check with ideal switches)
   The output cascode T3 was narrow and the CMFB recharged its capacitors in
   the transfer phase. T3 went to 100 um, and the CMFB senses in phi1 and
   recharges in phi2.

Margins of 2 dB and 4 deg before drawing (``ota_ac``, ``ota_cm``)
   The first cut met its rows on the schematic with 82.0 dB of gain at
   ss_85C_1v08, 59.0 deg of phase margin and 47.9 deg of common-mode phase
   margin at ff_m40C_1v32, too little for the wiring that the layout adds.
   T2a went from 60 to 80 um, which lowers its VSG and lifts VA, so T6 has
   more drain and the gain at ss_85C_1v08 is 84.4 dB. CA went from 8 to
   9.6 pF a side (a second MIM of 1.6 pF), which lifts both phase margins,
   and T2b from 160 to 180 um, so T2a carries about 0.1 mA and the zero
   gmB/CA sits lower. On the schematic the worst figures are now 83.8 dB at
   ss_m40C_1v08, 61.1 deg and 49.4 deg at ff_m40C_1v32. The price is
   settling, since the same zero sets the slow part of the step. We tried
   five other points, each on the extracted core at ss_85C_1v08 with the
   margins at ff_m40C_1v32: CA 8.8 pF settled in 54.6 ns but left 58.7 and
   48.3 deg, T2b at 168 um 55.5 ns with 48.98 deg, T2a at 100 um 54.2 ns
   with 57.5 and 46.5 deg, smaller CMFB capacitors 55.3 ns with 58.8 deg,
   and 20% more current in the output branches 56.0 ns with 80.5 dB. No
   point kept both phase margins 4 deg clear and the settling margin of the
   first cut, so we kept the margins of the stability rows. The waveforms
   at ss_85C_1v08 show where the time goes. The 1 V step puts 0.44 V across
   the summing nodes, the input pair slews, and VA integrates the splitter
   current on CA to 0.24 V apart by 10 ns. T2a then keeps pushing after the
   summing nodes cross, so the output overshoots by 19% and returns through
   the slow zero. VA stays well inside its range, so a diode clamp between
   the VA nodes (tried, 4 um) never conducts. A clamp near 0.1 V that
   follows VA's common mode over the corners would be the next step.

Noise measure failed on the noise plot (``ota_noise``)
   ``meas`` on the noise plot found no point at 1 MHz. We run a three-point
   sweep around 1 MHz instead.

Operating-point vectors lost after ``ac`` (``ota_ac``)
   The guard read the output common mode from the current plot, which the ac
   analysis had replaced. It reads ``op1`` by name.

Switches, DAC, comparator and phases
------------------------------------

Bootstrapped switch node at 4 to 5 V (``blk_boot``)
   The bench forced a current into the open switch. It now measures the
   resistance from 50 mV above the node's level, near 2.5 kOhm of bench
   resistance.

Discharge cascode of the bootstrapped switch at 1.6 V drain-source (``blk_boot``)
   The cascode's source floated up while the gate was high. A PMOS now holds
   it at vdd while the switch is on.

Discharge cascode at 1.81 V at switch-off (``blk_switch_stress``)
   The kit rates the sg13_lv devices for 1.65 V between gate and source
   (SG13G2 Process Specification, sections 2.1 and 2.2). At switch-off the
   lower discharge device pulled the cascode's source down faster than the
   gate fell, so the cascode saw 1.75 V drain-source at tt_27C_1v20 and
   1.81 V at ff_m40C_1v32. The cascode is now 4 um and the lower device
   0.6 um, so the source stays near vdd less a threshold until the gate has
   fallen. The largest voltage is now 1.58 V, gate-source of the bootstrap
   PMOS at ff_m40C_1v32, and the switch still opens within 0.4 ns. Gate to
   body of the main switch reaches 2.3 V while its channel is on, which is
   across the gate oxide to an inverted channel at the source's potential,
   so the bench prints it beside the row and does not judge it.

Comparator gave the same decision for both signs of 1 mV (``blk_comparator``)
   The NAND latch loaded the StrongARM nodes unequally. Two inv_1 buffers
   now sit between the latch and the NAND.

DAC half step 8% large (``blk_dac``)
   The half unit was a narrower device, which does not halve the current at
   this length. It is now two unit devices in series.

DAC currents lost across operating points (``blk_dac``)
   Each ``op`` replaced the previous plot. The bench runs one DC sweep over
   the codes instead.

Phase generator measures missed their edges (``blk_phase``)
   The measures used fixed levels of a 1.2 V supply. They now use the
   measured supply and windows around each edge.

Phase generator had no operating point at ss -40 C 1.32 V (``blk_phase``, crossings)
   Started at full supply, the latch of the generator found no operating
   point at this crossing. The bench now ramps its supply over 5 ns, as the
   chip's supply comes up, and the figures at tt_27C_1v20 are unchanged.

Logic in co-simulation
----------------------

Double edges at the bridges (``logic_seq``)
   An analog input with a threshold band toggled twice on a slow edge. Both
   bridge thresholds are at vdd/2.

Icarus 13 rejects ``$isunknown`` on a concatenation (``tests/test_sequence.py``)
   We test each signal on its own.

Integrator and the whole circuit
--------------------------------

Input common mode went to -0.58 V (``integrator``)
   The bench built the inputs from controlled sources that referred to
   v(vcm_in), which formed a positive loop through the sampling capacitors.
   The input common mode now comes from the driving stage, vdd/2 through
   50 Ohm, on its own port vin_cm.

Offset after calibration read 7.9 mV (``top``)
   The window of eight cycles started at cal_done and took in the release of
   int_reset and cal_en. The first calibrated cycle now starts 100 ns after
   cal_done, and ``scripts/figures.py`` has a test for it.

Summing nodes 0.10 to 0.15 V below vcm_in (``top``, ``integrator``)
   Each bootstrapped transfer switch charged its capacitor's bottom plate
   from a floating summing node, so every phi2 pulled charge out of the
   summing network. In operation the OTA's inputs sat near 0.41 V while the
   calibration held them at vcm_in, so the trim was found at another
   operating point and the calibrated offset grew with the raw one. Turning
   the switches round and shrinking the sampling switches did not help. The
   transfer switches are now ``boot_ref_switch`` cells, which charge from
   vcm_in, and every other switch charges from its driven side.

Offset after calibration read 31.6 mV once the summing nodes were fixed (``top``)
   Skipping the release left only seven zero-input cycles before the signal
   began, so the eighth offset cycle was the first step of -0.25 V. The
   signal now starts one cycle later, and the extractor fails when the input
   of an offset cycle is not zero.

Offset runs with mismatch gave no figure (``top``)
   The new zero-input test allowed 0.1 mV on vid, and with mismatch the
   switches pull vid by about 0.5 mV at the phi1 edge. The zero level is now
   5 mV, well below the smallest signal sample of 34 mV, with tests on both
   sides of it.

Start-up read "does not settle" (``startup``)
   The first extractor took every row of the output common mode, and each
   transfer disturbs it by up to 45 mV for a few nanoseconds in every cycle.
   It now takes the common mode at the end of each phase, where the next
   stage samples it.

Output common mode 12 mV below vcm_out in steady state (``startup``)
   The transfer switches leave their channel charge on the floating summing
   nodes when phi2 ends, so through phi1 the OTA's inputs sit about 60 mV
   below vcm_in (0.49 V against 0.55 V at tt_27C_1v20). The tail node
   followed them down to 0.11 V and T0, at L 1 with little drain, lost
   current. The splitter then carried less, so VC had to fall 13 mV to hold
   the folding nodes, and the switched-capacitor CMFB holds the outputs at
   vcm_out plus VC less vc_ref. Half-size dummy switches on the summing nodes
   gave -9.4 mV and a bottom-plate switch of 3 um -9.2 mV, so the injection
   was not the lever. Doubling T0 to 560 um and raising the tail by a
   narrower triode device in its bias copy gave -5.2 mV at tt_27C_1v20 but
   still missed the band at ff_m40C_1v32 (phase ends near -9.8 mV). T0 at
   L 2 and 1120 um follows its drain about half as much, and the start-up row
   was met at every corner as the extractor then read it (see the next notes). The bias copy of T0 keeps T0's finger width, since
   the copy's current follows the finger width and not only the ratio of
   widths.

Output common mode above the band at ff 85 C 1.08 V (``startup``, crossings)
   At this crossing the output common mode ends near 10 mV above vcm_out
   and ``ota_ac`` reads 15.4 mV, against 1.0 to 9.7 mV at the four corners.
   Device currents of ``ota_ac`` with ``--schematic`` show the cause. The
   tail's bias copy sits under a Tin copy whose drain is vb_tail, and at
   85 C vb_tail (0.19 V) falls below the tail (0.23 V), so that copy works
   in triode, the copy's drain sits 90 mV below the tail, and T0 carries
   877 uA where its copy asks for 817 uA. T5 then carries 192 uA against a
   vc_ref branch sized for 175 uA. A Tin copy with its own drain, shifted
   up by a diode of 10 um on 3.4 uA, brought the copy's drain within 12 mV
   of the tail at every corner and narrowed the spread of the common-mode
   error from 14.4 mV to 9.2 mV. The self-cascoded PMOS that feeds it then
   gave 8% less current at ss_m40C_1v08 than at ff 85 C, since its drain sat
   at 0.68 V, and T0 fell to 751 to 808 uA, which costs settling at
   ss_85C_1v08. Wider PMOS devices did not restore it. We left the bias as
   it was then. The next note has the fix.

Cross loop gain 0.854 and start-up 12.5 mV off at ff 85 C 1.08 V (``ota_loop``, ``startup``, crossings)
   Both misses came from T0. Its bias copy sat under a Tin copy drained at
   vb_tail, which at this crossing (0.187 V) lies below the tail (0.226 V).
   That Tin copy had 51 mV of drain, its source sat 90 mV below the tail,
   and T0 carried 877 uA against 817 uA in its copy. T6 carries what T7
   gives, so the excess went to T5 and T8 (192 uA) and to T2a (130 uA). T2a's
   gm rose to 1.39 mS, T8 kept 26 mV above its saturation voltage and T5
   39 mV, which lowers rout, and VC sat 15 mV above vc_ref, so the outputs
   sat 15.5 mV above vcm_out. These are operating points of copies of the
   ``ota_loop`` deck at ff_85C_1v08. The Tin copy now drains into its own
   node tail_d, 0.22 to 0.28 V above vb_tail across 100 kOhm of rppd, whose
   2.5 uA a sink on vb_sink takes. The PMOS pair that feeds it went from 16
   and 8 um to 20.9 and 10.45 um, since in this kit PMOS current grows more
   slowly than width. At the crossing T0 now carries 842 uA and the copy's
   source sits 17 mV below the tail. The figures are runs of ``signoff sim``
   with ``--samples 0`` on the bench named, on the circuit of commit c68aa14
   with this change, with the extracted core and every other block
   schematic. T0 is from ``op`` in copies of the ``ota_loop`` deck.

   ============  =======  =========  =========  ========  =======  ===========
   Corner        T0 (uA)  Loop gain  Start-up   DC gain   PM       CM PM (deg)
                                     cm (mV)    (dB)      (deg)
   ============  =======  =========  =========  ========  =======  ===========
   ff_85C_1v08   842      0.765      5.29       90.90     61.63    51.80
   tt_27C_1v20   836      0.401      1.77       87.24     63.93    51.54
   ss_85C_1v08   822      0.607      7.70       84.36     65.53    53.87
   ss_m40C_1v08  800      0.254      -1.63      83.73     64.27    51.49
   ff_m40C_1v32  843      0.289      -1.47      89.77     61.46    49.32
   ============  =======  =========  =========  ========  =======  ===========

   The ff_85C_1v08 row is from ``crossings/crossings.toml``. Integrator
   settling at ss_85C_1v08 is 57.46 ns. The loop gain keeps 4% of margin at
   the crossing. Raising vb_casp by 21 mV gave 0.686 in a copy of the deck
   with the earlier bias, at the cost of T2's drain, and is the next lever.

Start-up read at the switches' kick (``startup``, ``top``)
   Both extractors took the row at each falling phase edge, where the
   switches kick the common mode by several millivolts and vid by about
   0.5 mV. That kick hid the miss at ff_m40C_1v32 below. They now read the
   last row 1 ns before the edge, with tests on both sides of it.

Output common mode 10.3 mV low at the end of phi1 (``startup``, ff_m40C_1v32)
   Read clear of the kick, phi1 ended at -10.3 mV and phi2 at +5.5 mV. Each
   phase edge pulled vcm_in down by 90 mV, since the bottom plates of Cs and
   the summing-node switches' capacitors charge from it, and its 20 uA diode
   behind 2 pF took most of the phase to bring it back. A larger capacitor
   on vc_ref left the miss. vcm_in now has 8 pF (a 73 um MIM), which gave
   -7.6 and +5.1 mV, settled in 1.35 us.

Start-up of 2.95 us at ss_85C_1v08 against a wait of 3 us (``startup``)
   A shorter wait of 46 clocks, tried to save simulated time, gave the
   output common mode 3 us, and it reaches the band 2.95 us after the ramp
   at ss_85C_1v08, where it settles 7.6 mV above vcm_out. We kept the wait
   of 50 clocks, which gives 3.4 us.

Wrong trial after a railed one (``top``, ``cal_decision``)
   In the first search a trial that railed the outputs left the VA nodes
   apart on CA for a few hundred nanoseconds. When int_reset released, T2a
   turned that difference into a jump of vod of 100 to 340 mV toward the
   previous trial's sign, and a residual of up to one step against it was
   read wrong. Sample 4 at tt_27C_1v20 ended at code 33 with 0.47 mV. A
   transmission gate now shorts the VA nodes while int_reset is high
   (``spice/ota.spice``), and the develop time went from 8 to 4 clocks.

Slow trials at ss_m40C_1v08 (``cal_decision``)
   vcm_in sits near 0.63 V there, where the 10 um input short had 3.6 kOhm.
   Through Ci this slowed each trial's development and let the reset's kick
   hold the summing nodes apart for 50 ns, which charged VA again. The short
   is 40 um now, 0.9 kOhm.

Calibrated offset beyond one unit in five samples (``top``, CI run of commit 0a8330c)
   Two samples at tt_27C_1v20 (0.52 and 0.55 mV) and three at ff_m40C_1v32
   (up to 0.84 mV) end beyond one DAC unit plus the comparator's share,
   though within the 1 mV row. The search decided every trial by its own
   slopes, and its raw offset already differs from the raw offset in
   operation by up to 0.80 mV, so the gap lies between the two measuring
   conditions. We have not traced it yet.

Search and operation up to 1.08 mV apart (``top``, tt_27C_1v20)
   On commit 8229745 the search's raw offset less the raw offset in
   operation was 0.005 mV in the nominal run and -1.078, +0.171, +0.219,
   -0.220 and +0.110 mV in samples 1 to 5 (``signoff sim
   signoff/vetfold.toml top --corner tt_27C_1v20 --samples 5``), and sample 1
   calibrated to 0.744 mV. Like every top run, these simulate the extracted
   core, though signoff labels their figures schematic. We reran the deck of
   sample 1 with one part changed at a time. In this kit a device with
   mm_ok=0 takes no draw, so dropping one device's mismatch would move the
   draws of every later device. Each changed device therefore stays in
   place, idle, beside a copy with mm_ok=0 that does its work. The search read
   -0.727 mV in every rerun that left its short alone, so no other device
   moved.

   ============================================================  ===========  ============  =======
   Sample 1 with                                                 search (mV)  in operation  gap
   ============================================================  ===========  ============  =======
   every device as drawn                                         -0.727       +0.351        -1.078
   no mismatch in the transfer and bottom-plate switch cells     -0.728       -0.789        +0.061
   no mismatch in the transfer switch cells                      -0.727       -0.809        +0.082
   no mismatch in the four main switch devices alone             -0.727       +0.432        -1.159
   search short 60 mV below vcm_in                               -0.788       +0.333        -1.121
   main switches of 4 um in place of 16 um                       -0.721       +0.132        -0.853
   transfer switches opened on an early phi2                     -0.727       -0.869        +0.141
   ============================================================  ===========  ============  =======

   The transfer switches carry the gap, through the mismatch of their
   bootstrap and discharge devices and not of their main device. The input
   common mode moves the search by 1 uV per mV, so the 60 mV of phi1 accounts
   for 0.06 mV at most. Main switches of 4 um cost 1.0 ns of settling at
   ss_85C_1v08 (57.5 to 58.5 ns, ``integrator``) and left most of the gap, so
   we did not keep them. The transfer switches opened on phi2x, which
   followed phi2, so they opened together with the input-side switches and
   the CMFB switches of phi2. We take it that the drive's mismatch moves each
   side's gate edge within that kick, so each side keeps a different share of
   it. An early end of phi2 for the transfer switches, as phi1e is for the
   bottom plates, took sample 1 to +0.141 mV and 0.413 mV calibrated, and
   left sample 3 at +0.208 mV against +0.219 mV (decks with the new gates
   free of mismatch).

   phase_gen now gives phi2e_b, a NAND of early2 and late2, and the transfer
   gate follows it. Its lead over the fall of phi2 is 1.36 to 4.33 ns over
   the four corners (``blk_phase``, row transfer_phase_lead). The new gates
   take draws, so the samples of the five-sample run on the new circuit
   (same command, on commit 8af3923 with this change) are other draws. Their
   gaps are +0.106, -0.135, +0.383, +0.336 and +0.103 mV, and the
   calibrated offsets 0.127, 0.187, 0.513, 0.245 and 0.236 mV, so sample 3
   still lies beyond one unit plus the comparator's share (0.41 mV). Settling
   at ss_85C_1v08 went from 57.5 to 59.0 ns. We take it that the output's
   final value, read as phi2 falls, now carries the kick of the transfer
   switches' opening, which we did not measure apart. Start-up at
   ss_85C_1v08 went from 2.96 to 3.46 us (CI run of commit b179de7), still
   within the 5 us row. What is left of the gap stands on the pending list.

   A third fix was tried on commit f3aa677: the weak lower discharge device of
   boot_ref_switch (Xdis2) at 1.2/0.26 um in place of 0.6/0.13 um, the same
   strength at four times the area, so half its threshold mismatch. Rerun of
   ``signoff sim signoff/vetfold.toml top --corner tt_27C_1v20 --samples 5``
   against the CI run of commit b179de7, same draws, both with the extracted
   core and every other block schematic:

   ========  ==============  ==============
   Sample    gap before      gap after
   ========  ==============  ==============
   1         +0.106 mV       +0.097 mV
   2         -0.135 mV       -0.170 mV
   3         +0.383 mV       +0.337 mV
   4         +0.336 mV       +0.353 mV
   5         +0.102 mV       +0.120 mV
   ========  ==============  ==============

   The gap did not follow the device, so its mismatch does not carry it, and
   we kept the drawn size. The gap stays pending after three fixes.

cal_decision stopped with a time step too small (``cal_decision``)
   On the circuit before the vcm_in capacitor the bench stopped with
   "Timestep too small" at ss_85C_1v08 and ss_m40C_1v08, at nodes vdd or
   ibias, at times that moved with every change we tried. A 1 ns edge, a
   supply without its 0.1 Ohm, trap integration and a 1 GOhm shunt on every
   node each moved the stop to another corner or time. With the vcm_in
   capacitor the schematic runs went through at all four corners, but in the
   CI run of commit 0a8330c, with the drawn core extracted, the bench stopped
   again at ss_m40C_1v08, at 1.36 us and node vdd, before its first trial.
   With the fingers merged it went through there, but the CI run of commit
   486b077 stopped it at ff_m40C_1v32 (0.567 us, node vdd, in the supply
   ramp). This bench has no XSPICE device, so it ran at ngspice's trtol of 7,
   where the benches with the logic run at 1 and have not stopped there. At
   trtol 1 it decides all four trials right at the four corners, with 91 to
   276 mV at the strobe (``signoff sim signoff/vetfold.toml cal_decision
   --samples 0``), for 21 CPU-minutes in place of 12. We have not found the
   cause in the circuit.

CI of 578 CPU-minutes, and still above its budget (``signoff run``)
   The first cut's CI took 578 CPU-minutes. The DAC's unit sources are now
   one device a bit, the integrator steps at 1 ns, the top benches run at
   xtrtol 3 and save only what a figure reads, and the search develops 4
   clocks. The drawn core then put 248 extracted devices, one a finger, in
   every transient bench, against 24 in its schematic, and a top run at
   tt_27C_1v20 took 12 CPU-minutes (run of ``signoff sim signoff/vetfold.toml
   top --corner tt_27C_1v20 --samples 0``). Four more levers failed. Half the
   fingers of each core device would take out 70 devices, but in this kit a
   mirror's current follows its finger width, so T7 at 26 um fingers carried
   118 uA in place of 184 uA and T0's copy lost its ratio. Trap integration
   stopped with a time step too small in ``top`` at tt_27C_1v20. A largest
   step of 5 ns took 12% off at tt_27C_1v20 with the same trim and offsets
   within 0.5 uV, but stopped with a time step too small at ss_85C_1v08.
   xtrtol 3, a third cheaper at tt_27C_1v20, stopped the same
   way in ``top`` at ss_m40C_1v08 and in ``startup`` at ss -40 C 1.32 V, so
   the top and start-up benches run at ngspice's own trtol again.

Top runs at 14 CPU-minutes with the drawn core (``top``, tt_27C_1v20)
   With the drawn core extracted, a top run took 823 CPU-seconds at
   tt_27C_1v20 (run of ``signoff sim signoff/vetfold.toml top --corner
   tt_27C_1v20 --samples 0`` on commit 52d6e24). ngspice's own count for
   that run: 55,580 time points (42,168 accepted), 190,483 Newton
   iterations, and 90% of the time in loading the devices, about 430 PSP
   transistors outside the core and 248 in it, one a finger, 28 of them
   dummies with all four terminals on one net. The matrix took 6%. So the
   cost is the number of devices evaluated, not the solver or the step.
   ``make extracted`` now merges Magic's fingers back into the schematic's
   21 devices (``scripts/merge_fingers.py``, with the summed width and
   junction areas and every capacitor kept), and vetfold.toml simulates that
   netlist. The run then took 513 CPU-seconds with the same trim code, 0.355
   against 0.355 mV calibrated offset (0.4 uV apart), 1.6467 mW either way and
   a step error of 0.0754 against 0.0769%. ``signoff/ota_core.toml`` still
   judges the core on Magic's own netlist, finger by finger.
   Three more levers failed in the same runs. KLU in place of Sparse 1.3 took
   547 CPU-seconds. xtrtol 7, with gmin 1e-10, stopped with a time step too
   small at tt_27C_1v20 (3.156 us) and ss_m40C_1v08 (1.161 us). xtrtol 3
   stopped at ss_m40C_1v08 (4.455 us, a phase generator delay node crossing
   its inverter's threshold), went through with gmin 1e-10, but saved
   nothing there (554 against 556 CPU-seconds). The top benches keep
   ngspice's own trtol and gmin.

Two top runs stopped with a time step too small (``top``, CI run of commit 486b077)
   Samples 1 and 2 at ss_m40C_1v08 stopped at 12.652 and 12.852 us, 1.7 ns
   after a clock edge, with no node named. Reruns of their decks with gmin
   1e-10 in place of 1e-12 went through (0.104 and 0.417 mV calibrated),
   as one such stop at xtrtol 3 had before. The benches with the logic now
   run at gmin 1e-10. With it, at xtrtol 3, tt_27C_1v20 gave the same
   offsets to the fifth digit as without it.

CI of 366 CPU-minutes after the merge (``signoff run``, CI run of commit b179de7)
   The 24 top runs took 292 of the 366 CPU-minutes. A profile of a top run
   (perf, software clock) puts 80% of the time in the PSP model's evaluation
   and its libm calls, so the cost is device evaluations, each of about 410
   PSP transistors at every Newton iteration. Alone a top run took 104
   CPU-seconds over its first 3.5 us, and 151 with seven others beside it,
   so about a third of CI's time is the runs contending for memory.

   We screened the tolerances on eight top decks of that CI run (the nominal
   run and one sample at each corner, extracted core, every other block
   schematic), rerun with ngspice over their first 3.5 us:

   ==============================================  ===============  ==========
   Options (gmin 1e-10, reltol 1e-3 unless named)   CPU change       stopped
   ==============================================  ===============  ==========
   chgtol 3e-14                                     -27%             0 of 8
   chgtol 5e-14                                     -27%             0 of 8
   chgtol 3e-14, largest step 2 ns                  -31%             0 of 8
   chgtol 5e-14, largest step 2 ns                  -37%             2 of 8
   chgtol 1e-13, largest step 5 ns                  -48%             2 of 8
   reltol 1e-4, xtrtol 7, chgtol 1e-13              -32%             0 of 8
   reltol 1e-4, xtrtol 7, chgtol 1e-13, 2 ns        -40%             1 of 8
   reltol 1e-4, xtrtol 7, chgtol 1e-13, 5 ns        -40%             1 of 8
   reltol 1e-4, xtrtol 7, chgtol 3e-13, 5 ns        -50%             1 of 8
   reltol 1e-4, xtrtol 10, chgtol 5e-14             -22%             1 of 8
   ==============================================  ===============  ==========

   Every stop was a time step too small with no cause named, in the supply
   ramp or 6 ns after a clock edge, and a record with every node saved showed
   the same place each time: the inverter after the second delay node of a
   phase_gen branch, switching. The step fell by eighths, as ngspice cuts it
   when Newton fails, to below its smallest step. itl4 200 and gmin 1e-9 did
   not help, and ideal capacitors in place of the MIM on the delay nodes
   stopped at the same inverter. The stops come and go
   with the step history (the same deck stopped or ran with a different stop
   time), so eight clean windows do not show that 29 full runs will be
   clean, and we kept the tolerances that the CI run of b179de7 passed with.
   What we kept costs nothing in accuracy: CI now gives ngspice's heap
   transparent huge pages (``GLIBC_TUNABLES`` in ``.ci/run``), which took the
   eight windows from 149 to 135 CPU-seconds each with the same time points,
   and a whole top run at tt_27C_1v20 to the same offsets to the sixth digit.
   The CI run of commit 6f1a334, the first with it, took 321 CPU-minutes and
   43 minutes on 8 cores, where that of b179de7 took 366 and 50, and every
   figure came out the same. The CI run of commit 2acd747, with the same
   netlists, took 338 and 45. A shunt of 1 TOhm on every node (rshunt 1e12),
   tried last against floating nodes, did not stop the stops: with chgtol
   1e-13 and a largest step of 5 ns one of the eight decks still stopped over
   7 us, and two and three of eight stopped with chgtol 1e-12 and with reltol
   1e-4, xtrtol 7, chgtol 3e-13 and 5 ns.

   The stops point at phase_gen's delay nodes, each an inv_1 charging a MIM
   slowly into the next inverter. More screens of the same eight decks,
   outside the project, changed only phase_gen. Mean CPU-seconds a deck over
   3.5 us, with huge pages except the second row (149 there at the kept
   tolerances):

   ================================================  ===========  ==========
   Decks with                                        CPU-seconds  stopped
   ================================================  ===========  ==========
   phase_gen as drawn, tolerances as kept            135          0 of 8
   phase_gen as drawn, five of the wide settings     75 to 94     7 of 40
   ideal phases, tolerances as kept                  98           0 of 8
   ideal phases, three wide settings                 38 to 40     0 of 24
   ideal phases, chgtol 1e-13 and 5 ns, over 7 us    81           0 of 8
   3 um MIMs on the delay nodes, two wide settings   55 and 77    0 of 16
   buffer pair after the last squaring inverter      87 and 101   7 of 16
   inv_2 as the last squaring inverter               78 and 112   5 of 16
   ================================================  ===========  ==========

   The ideal phases are voltage sources that copy the drawn generator's
   edges at tt_27C_1v20, and the small MIMs shorten its delays, so neither
   is a design. The last four rows ran chgtol 1e-13 with 5 ns and chgtol
   5e-14 with 2 ns. A stronger or buffered squaring stage did not help, so
   the slow ramp itself, not the load behind it, sets the stops. A phase
   generator whose delay nodes do not ramp slowly would let the top runs take
   wider tolerances for about 30% of today's CPU time, which by our estimate
   (253 top minutes down to about 80) would bring CI under its budget. That
   redesign is the next lever, and the budget stays pending until it is made.

Phase generator nodes ramping over 1 to 3 ns (``blk_phase``)
   Each delay of the generator was an inv_1 charging a MIM of 100 to 200 fF,
   squared by the next inverter. Its slowest node took 1.04 ns from 10 to 90%
   at ff_m40C_1v32 and 3.00 ns at ss_85C_1v08, and the gaps were 1.47 ns
   (ff_m40C_1v32) to 4.77 ns (ss_m40C_1v08) against the row's 0.5 ns, time
   that the transfer phase lost. Every delay is now a kit delay gate,
   dlygate4sd1 for the gap and two dlygate4sd3 for the early phases' lead,
   each four inverters on their own small nodes, sized from
   ``sizing/delay.py``'s tables (which now hold both cells). ``scripts/transitions.py`` reads every
   net of the generator, its kit cells' inner nets included, from the bench's
   rawfile and prints the slowest 10-90% transition, judged by our own row
   phase_node_transition (at most 0.5 ns). Runs of ``signoff sim
   signoff/vetfold.toml blk_phase`` at the four corners, schematic, before
   (commit cb85398, with the new bench) and after, in each cell:

   ================  ===============  ===============  ===============  ===============
   Corner            slowest (ns)     gap (ns)         phi1e lead (ns)  phi2e lead (ns)
   ================  ===============  ===============  ===============  ===============
   tt_27C_1v20       1.79, 0.25       2.50, 0.92       2.22, 0.73       2.35, 0.86
   ss_85C_1v08       3.00, 0.33       4.56, 1.42       3.96, 1.11       4.16, 1.32
   ss_m40C_1v08      2.80, 0.28       4.77, 1.27       4.12, 0.94       4.33, 1.15
   ff_m40C_1v32      1.04, 0.19       1.47, 0.62       1.27, 0.49       1.36, 0.58
   ================  ===============  ===============  ===============  ===============

   The generator's supply power is 5.7 to 8.8 uW over the corners, where it
   was 14.7 to 20.0 uW.
   Four nets, the NAND stacks' inner nodes, never swing from 10 to 90% and
   the script passes over them by name. The generator has 24 more
   transistors than before.

Runs stopped at phase edges at wider tolerances, with the new generator too (``top``)
   We reran the tolerance screen on top decks with the new generator:
   nominal, sample 1 and, in the rows of 12 runs, sample 2 at each corner, made
   by ``signoff sim`` on commit cb85398 with the new phase_gen (extracted
   core, every other block schematic), over their first 3.5 us with eight
   runs at once. CPU-seconds are the mean over the runs that went through.

   ====================================================  ===========  ==========
   Options (reltol 1e-3, gmin 1e-10 in every row)        CPU-seconds  stopped
   ====================================================  ===========  ==========
   as kept (trtol 1 for XSPICE, largest step 1 ns)       78           0 of 8
   the same with the old generator                       88           0 of 8
   largest step 5 ns                                     71           0 of 12
   chgtol 1e-13, 5 ns                                    32           1 of 8
   chgtol 1e-13, 5 ns, with the old generator            40           1 of 8
   chgtol 3e-13, 5 ns                                    26           4 of 8
   chgtol 3e-14, 5 ns                                    49           0 of 12
   chgtol 5e-14, 2 ns                                    47           0 of 12
   reltol 1e-4, xtrtol 7, chgtol 1e-13, 5 ns             40           1 of 8
   xtrtol 7, chgtol 1e-13, 5 ns                          24           3 of 8
   xtrtol 7, chgtol 3e-14, 5 ns                          26           6 of 12
   xtrtol 7, 5 ns                                        34           2 of 8
   xtrtol 3, 5 ns                                        48           1 of 8
   xtrtol 3, chgtol 2e-14, 1 ns                          52           0 of 12
   xtrtol 7, 1 ns                                        47           0 of 8
   xtrtol 7, 2 ns                                        41           0 of 12
   xtrtol 7, chgtol 2e-14, 2 ns                          36           0 of 12
   ====================================================  ===========  ==========

   Stops still came, now at the generator's edges in the running circuit
   (late1 rising 3.5 ns after a clock edge) and in the supply ramp near
   0.5 V, where the bootstrapped switches and the delay gates wake up in
   weak inversion. Around a stop the accepted steps were 100 to 150 ps
   across edges of about 100 ps, so several nodes flipped within one step,
   and no smaller step then converged. itl4 100 and gmin 1e-9 left the stop
   in place, trap and backward Euler removed it in the one deck tried. A
   loose chgtol lets the steps grow across the edges, and the largest step
   matters in the ramp. Full runs of 13.4 us, twelve decks at once:

   ================================================  ===========  ==========
   Options                                           CPU-seconds  stopped
   ================================================  ===========  ==========
   as kept                                           355          0 of 4
   xtrtol 7, 1 ns                                    191          0 of 12
   xtrtol 7, 2 ns                                    171          0 of 15
   xtrtol 7, chgtol 2e-14, 2 ns                      148          1 of 12
   ================================================  ===========  ==========

   We took xtrtol 7 with a largest step of 2 ns for the benches with the
   logic (``top``, ``top_long``, ``startup``), with chgtol left at ngspice's
   own. xtrtol 7 gives the analog devices the trtol that ngspice uses
   without XSPICE devices. ``cal_decision``, which has no XSPICE device,
   takes the same trtol and step, and decided all four trials right at the
   four corners (92 to 276 mV at the strobe). The choice stands on the CI
   run below, in which every run went through.

Integrator settling read 44 ns at ff_m40C_1v32 with a 2 ns step (``integrator``)
   At ff_m40C_1v32 the third peak of the step's ring, 40 ns after phi2
   rises, lies near the 1 mV band of 0.1%. With a 2 ns step it read 1.5 mV
   and settling came out at 44.0 ns, and at 42.96 ns with the old generator
   too, against 35.17 ns at 1 ns, so the step and not the generator moved
   it. The integrator keeps its 1 ns step. At the configuration's reltol
   1e-4 the deck with the new generator stopped with a time step too small
   at 1.25 us (node vdd), and at reltol 1e-3 with gmin 1e-10 it stopped at
   4.85 us. At reltol 1e-3 it went through at the four corners with 46.0,
   58.1, 48.5 and 35.2 ns (tt_27C_1v20, ss_85C_1v08, ss_m40C_1v08,
   ff_m40C_1v32), each within 0.5 ns of the CI run of commit 2acd747 or
   below it. These are ngspice runs of decks that ``signoff sim`` wrote on
   commit cb85398 with the new generator, extracted core and every other
   block schematic.

Raw offset cycles read while start-up settled (``top``, ``startup``)
   The eight zero-input cycles of the raw offset began 3.35 us after the
   supply ramp, and start-up at ss_85C_1v08 took 3.45 us with the new
   generator at the old tolerances (``signoff sim signoff/vetfold.toml
   startup --corner ss_85C_1v08`` on commit cb85398 with the new generator)
   and 3.65 us at the new ones (CI run of commit 32ecdc9), both with the
   extracted core and every other block schematic. There the common mode
   settles 8.0 mV above vcm_out, inside the 10 mV band by little, and lies
   between 9.3 and 10.4 mV from 3.0 to 4.0 us, so a small change moves the
   crossing of the band by tenths of a microsecond. The logic now waits 60
   clocks in place of 50, so cal_en comes 5.95 us after the ramp and the
   cycles begin at 4.35 us, 0.7 us after the slowest start-up. The 45
   calibration clocks from cal_en are the same, and every top run is 1 us
   longer. Settling the common mode well inside its band at ss_85C_1v08
   would shorten start-up itself, which we did not try.

CI of 91 CPU-minutes with the new phase generator (``signoff run``, CI run of commit 076b4b2)
   With the new generator and the tolerances above, CI in a fresh clone with
   an empty HOME took 91 CPU-minutes and 12 minutes 45 seconds on 8 cores,
   every run went through, and the top runs took 68 of them. The CI run of
   commit 32ecdc9, with the same netlists and figures, took 97 CPU-minutes
   and 13 minutes 33 seconds (README). The
   nominal runs of ``top`` and ``integrator`` at the four corners ran again
   on the same netlists at the tolerances that CI had before (trtol 1,
   1 ns and reltol 1e-4 for the integrator), by ``signoff sim
   signoff/vetfold.toml`` in a copy of commit 076b4b2 with only those lines
   changed. Extracted core, every other block schematic. Before and after:

   ============  =======  ===================  ==============  =============  ===============  ==============
   Corner        trim     calibrated (mV)      raw (uV)        power (mW)     step error (%)   settling (ns)
   ============  =======  ===================  ==============  =============  ===============  ==============
   tt_27C_1v20   32, 32   -0.36320, -0.36234   -1.84, -1.75    1.6488 both    0.0718, 0.0699   45.97, 46.01
   ss_85C_1v08   31, 31   0.42728, 0.42692     0.99, 0.98      1.4495 both    0.0905, 0.0900   58.01, 58.06
   ss_m40C_1v08  32, 32   -0.30274, -0.30234   0.34, 0.33      1.4162 both    0.0702, 0.0679   48.44, 48.47
   ff_m40C_1v32  32, 32   -0.30454, -0.30361   -3.99, -3.87    1.8495 both    0.0813, 0.0819   stopped, 35.17
   ============  =======  ===================  ==============  =============  ===============  ==============

   The trim codes are the same, the offsets lie within 1 uV and the search's
   raw offset and residual within 0.2 uV, cal_clocks is 45 and settling
   moved by at most 0.1%. The step error is not within 1% of itself: it
   moved by up to 0.0023 percentage points, 3.3% of its value at
   ss_m40C_1v08, which is the size of reltol 1e-3 on the output, used before
   and after. The integrator at ff_m40C_1v32 stopped at the old tolerances
   with the new generator (1.25 us, node vdd), as the note on the
   integrator's step says. Against the old generator at the old tolerances
   (runs of commit cb85398) the trim codes are the same too, the offsets
   within 1 uV, and the power 0.6 to 0.7% lower, the generator's own saving.

Search and operation 0.68 mV apart in a draw at ff_m40C_1v32 (``top``)
   A draw of 16 samples at ff_m40C_1v32 (``signoff sim signoff/vetfold.toml
   top --corner ff_m40C_1v32 --samples 16 --seed 2612`` on commit 50abff0,
   extracted core, every other block schematic) had raw offsets up to
   2.84 mV and ended at most 0.97 mV after calibration, in sample 11 (seed
   26120011), whose search read -1.140 mV against -1.822 mV in operation.
   We reran its deck with ngspice, outside the project, with the mismatch
   of one part removed at a time by ``alter`` of each device's delvto,
   factuo, w and l to their nominal values, so that every other device keeps
   its draw. Search and in operation in mV, and the share of the gap that
   each part carries:

   =========================================================  =======  ============  =======  ========
   Sample 11 with no mismatch in                              search   in operation  gap      carried
   =========================================================  =======  ============  =======  ========
   nothing (as drawn)                                         -1.140   -1.822        +0.682
   every device                                               +0.002   -0.000        +0.002   +0.680
   the bottom-plate switch cells                              -1.140   -1.374        +0.234   +0.448
   their main devices alone                                   -1.140   -1.515        +0.375   +0.307
   the transfer switch cells                                  -1.140   -1.590        +0.450   +0.232
   their main devices alone                                   -1.140   -1.568        +0.428   +0.254
   the input pair                                             -0.612   -1.294        +0.683   -0.001
   T5                                                         -0.892   -1.567        +0.675   +0.007
   T6                                                         -0.780   -1.460        +0.680   +0.002
   T7                                                         -1.128   -1.810        +0.682   0.000
   the DAC                                                    -1.123   -1.846        +0.723   -0.041
   the bias                                                   -1.119   -1.819        +0.701   -0.019
   =========================================================  =======  ============  =======  ========

   T8, T2a, T2b, T4, T3, T1, T0, the VA equaliser, the input switches, the
   transfer gate, the input short, the comparator, the CMFB, the phase
   generator and the logic's buffers each moved the gap by at most 0.004 mV.
   So a trial weighs every part of the OTA as the integrator does, T5 the
   least right at 0.97 of its share, and the gap lies in the switches whose
   charge reaches Ci in operation and never reaches the OTA during the search.
   The bottom plate's drive (Xdis2 0.077, Xpg1 0.026, Xdis1 0.018 mV) carried
   the rest of its share. CI's sample 3 at tt_27C_1v20 (seed 3, the same
   commit) read +0.212 mV against +0.424 mV. Without the bottom-plate cells'
   mismatch the gap went from -0.212 to +0.094 mV, without the transfer
   switch cells' to -0.353 mV, so there the two switch terms had opposite
   signs, -0.306 and +0.141 mV.

   No trial of the search can see such a term. A switch's charge enters the
   integrator once a cycle, while during a trial the input short holds the
   summing nodes at vcm_in through 0.9 kOhm, so a charge packet q reaches the
   OTA as an input of q R over the 200 ns cycle, where the integrator makes
   it q / Cs. The trial weighs it R Cs / T = 0.0045 of what operation does.
   We took the terms out at their source.

Bottom-plate switches' own mismatch, up to 0.45 mV (``integrator``)
   Each bottom-plate switch of 16 um connected its plate of Cs to vcm_in and
   left a share of its channel charge on the plate as phi1e fell. Its own
   threshold and length and its drive set the share, and in phi2 the charge
   went into Ci. One boot_ref_switch of 16 um now shorts the two bottom
   plates, so its charge splits evenly between them. With this change and
   2 um bootstrapped switches for the plates' common mode, the 16-sample draw
   above (same seed, same draws) gave the gaps and calibrated offsets of the
   second row of the table in the next note, with four fingers on the short,
   which has five now (next note). Those small bootstrapped switches drove
   their gate 1.568 V above the source at ff_m40C_1v32 (``blk_switch_stress``
   with one added), 1.646 V at 1 um, and at the crossing ss_m40C_1v32 1.739 V
   at 2 um and 1.657 V at 4 um, over the row's 1.65 V: with little gate
   capacitance the bootstrap capacitor lifts the gate past vdd. The common
   mode needs little conductance, so a transmission gate of a 2 um NMOS and
   a 2 um PMOS on each plate sets it now, with no bootstrap. The README gives
   the draw of 30 samples (``make offset-draw``) on this circuit.

Transfer switches' length, 0.05 mV a nanometre (``integrator``)
   After the bottom-plate fix sample 11 still read +0.266 mV apart, and
   removing the length mismatch of the two transfer switches' main devices
   took 0.254 mV of it, their threshold 0.003 and their factuo 0.003 mV. On
   the nominal circuit at ff_m40C_1v32 (decks of ``signoff sim`` on commit
   50abff0 with the bottom-plate fix, extracted core, every other block
   schematic, run with ngspice outside the project), 4 nm more length on one transfer
   switch moved the raw offset by -0.204 mV, as ``alter`` and as an edited
   netlist alike, 3% more width by -0.437 mV, and 25 mV of threshold by
   +0.023 mV. A transfer switch opens with its Cs side held by the
   input-side switch, so the share of its charge that goes to Cs, which the
   bottom plate then resets, is lost from the summing node each cycle, and
   the switch's own length sets it. By the width's effect that share is
   about 15 fC a side. The kit's length mismatch of 2 nm a device is 1.5% of
   0.13 um.

   Three ways were tried, each on the bottom-plate fix, by runs of the same
   decks edited outside the project:

   1. The input-side switches open on phi2e and the transfer switches on
      phi2, so the Cs side floats and each transfer switch returns its charge
      to its summing node. The input-side switches' own charge then went into
      Ci: the gaps of samples 11, 5 and 3 were -0.81, +1.35 and -0.61 mV.
   2. As 1, with one switch across the input plates and 2 um switches for
      their common mode: -0.47, +0.24 and -0.31 mV, with the 2 um switches
      carrying -0.23 mV of sample 11. Their common mode needs no switch, as
      the input's common mode is left on the plates from phi1. Without them
      eight runs gave 0.141 mV rms, with a raw offset of +0.101 mV in the
      nominal run that the search did not see, also with the schematic core.
   3. As 2 with five fingers on both shorts. With four the kit gives the
      switch's drain and source different junctions, so the two plates took
      unequal shares of its charge. The nominal run then read -0.004 mV,
      10 nm more length on one transfer switch moved the raw offset by
      -0.062 mV, and the gap came to 0.125 mV rms and 0.263 mV at worst over
      16 runs of the draw.

   We did not keep the third. Known offsets of ``cal_range`` at
   ff_m40C_1v32 showed why: with it, +15.27 mV in the input pair ended at
   -1.216 mV after calibration, over the 1 mV row, where the search itself
   left -0.273 mV. In operation its trim was worth 1.089 of what the search
   took it for, against 1.024 with the bottom-plate fix alone, where the
   same case left +0.059 mV from -15.46 mV and +3.08 mV left -0.268 mV. An
   offset of the input pair kept its weight of 1.03 in both. The summing
   nodes' common mode moved by 10 mV only, and we did not find the cause.
   One of its 17 runs also stopped with a time step too small during
   calibration, with a largest step of 2 ns and of 1 ns alike, and went
   through at xtrtol 5. The circuit keeps the bottom-plate fix alone, with
   five fingers on its short, and the transfer switches' length term stands
   on the pending list. Over the draw of seed 2612, the search less the
   operation and the calibrated offset, in mV:

   ========================================  ========  =========  ==============  ================
   Circuit                                   gap rms   worst gap  calibrated rms  worst calibrated
   ========================================  ========  =========  ==============  ================
   commit 50abff0                            0.243     0.682      0.306           0.969
   shorted plates, 2 um bootstrapped CM      0.175     0.349      0.202           0.546
   third way above, not kept                 0.125     0.263      0.262           0.479
   ========================================  ========  =========  ==============  ================

   The first two rows are the same 17 draws. The third circuit has one
   switch cell fewer ahead of the later devices, so its 16 samples are other
   draws, and its sample 12 stopped. The calibrated rms is mostly the
   search's step: the last level lies within one DAC unit, 0.30 mV here, of
   the offset that the search sees.

Known offsets across the trim range (``cal_range``)
   ``cal_range`` calibrates the whole circuit with its logic at ff_m40C_1v32,
   one case a run. A case sets one device's delvto with ``alter`` on the PSP
   instance inside the kit's wrapper, which ``scripts/merge_fingers.py`` now
   names as the schematic does (XTinp, XT5p), and writes its target and bound
   beside vod. A delvto on XTinp reaches the input 1 for 1 with the other
   sign. T5's reaches it through its share of the splitter current,
   gm5 / gm_in = 0.41 at ff_m40C_1v32 (gm/ID 15 at 175 uA against gm_in of
   6.37 mS), so 7.3 mV gives 3 mV. A transfer switch's threshold reaches it
   by 1 uV a mV only (25 mV gave +0.023 mV in a ``cal_range`` run before the
   common-mode gates, extracted core), so case 4 sets its length, 10 nm
   more for about -0.5 mV, of the sign of the search's own residual at this
   corner (-0.31 mV in the nominal run). No trial sees that case (first note
   above), and its row stands on the pending list. The README gives each
   case's figures from the CI run.

Integrator runs stopped at node vdd (``integrator``)
   With the shorted bottom plates, ``integrator`` at tt_27C_1v20 and
   ff_m40C_1v32 stopped with a time step too small at 5.25 us, 30 ns into the
   step's transfer, "trouble with node vdd". On copies of those two decks,
   gmin 1e-10, trtol 5 and reltol 5e-4 each let one corner through and
   stopped the other. The benches fed vdd from an ideal source through
   0.1 Ohm with no capacitance, so every switching current moved it, and
   100 pF of decoupling on vdd, as the chip's supply has, let both copies
   through. The CI run of commit c11e7ee, with the decoupling in
   ``integrator``, ``cal_decision`` and the benches of the whole circuit
   (``bench/top_circuit.spice``), still stopped at ff_m40C_1v32, at 4.05 us.
   Copies of its four decks (extracted core, every other block schematic)
   then went through at every corner with chgtol
   1e-15 in place of ngspice's 1e-14, with and without the decoupling, and
   with trtol 5, and stopped at ff_m40C_1v32 with gmin 1e-10. The integrator
   runs at chgtol 1e-15 and keeps the decoupling. Settling came out at 45.96,
   57.91, 48.42 and 35.17 ns (tt_27C_1v20, ss_85C_1v08, ss_m40C_1v08,
   ff_m40C_1v32), against 46.0, 58.1, 48.5 and 35.2 ns before the bottom
   plates were shorted.

Search figures missing at ss_85C_1v08 (``top``, CI run of commit dc230d0)
   In the nominal run at ss_85C_1v08 the raw offset was 1 uV, so every trial
   after the first sat two units or more from the balance, and the trial of
   two units crossed 0.5 V just before its strobe. Only one trial stayed
   within the search extractor's --linear-v of 0.5 V, it could not fit a
   slope per unit, and the failed post voided the run's figures. --linear-v
   is 0.6 V now. Over the 24 runs of that CI run, only that run and sample 5
   at tt_27C_1v20 (-0.422 to -0.413 mV) read otherwise.

Real-number model
-----------------

The first forms of the model were tried on the integrator steps of the CI
run of commit 7b11077 with the model's equations in a Python copy outside
the project, on block runs of the same decks. The later notes name the
model bench's runs.

A model with one slew limit settled 4 to 11% early (``model``, Python copy)
   The fitted doublet with one tanh limit of 0.3 mA shared by both paths,
   and no limit on T2a, settled 3.6 to 10.9% early, worst at ss_m40C_1v08,
   where its overshoot decayed faster than the transistors'. With the
   outputs held at vcm_out, T2a's boost current stops near 0.26 to 0.39 mA,
   where gm_b times VA would pass 0.8 mA. The model limits the boost current
   with i_boost, fitted to that sweep (``bench/model_held.sp``).

Two slew limits that were not kept (``model``, Python copy)
   The feedforward current 1.5 ns after a step into held outputs, 0.22 to
   0.35 mA, as the slew limit gave overshoots to 0.86 V and settled 23% late
   at ff_m40C_1v32. The DC gain's fall with the output level, 0.16 of its
   small-signal value at 0.5 V at ss_m40C_1v08, as an output resistance that
   falls with vod, settled 12 and 26% early at the two ss corners. i_slew is
   now fitted so that the model's own open-loop equations rise as the
   transistors' open-loop step into 1 pF does.

Summing node's capacitance read -73 fF (``model``, tt_27C_1v20)
   The switch deck stepped its test source by 10 mV with the transfer switch
   off and integrated the current over 30 ns. The off switch leaks about
   40 nA, which moved more charge than the step. The step is now 100 mV, the
   window 3 ns, and the leakage of the 3 ns before is taken off. The deck now
   measures the summing node with its switch on and the plate network beyond
   it, as the transfer sees it, 56 fF at tt_27C_1v20.

Agreement that rested on the wrong output load (``model``, review M1)
   The open-loop bench held the CMFB in phi1, which puts its 300 fF switched
   capacitors on the outputs. The transfer runs in phi2, where they sit on
   vcm_out and vc_ref. The first bench's 2.8 to 5.7% rested on about 0.3 pF
   too much load, which hid what the model left out. With the CMFB in phi2,
   and the top's comparator, input short and wires on the bench, c_b fell
   from 1.44 to 1.15 pF at tt_27C_1v20 and the model settled 8.6 to 11.5%
   early. Above 0.5 V the transistors' open-loop rise into 1 pF is 1.4 to 2.3
   times slower than the model's, as the output devices leave saturation.
   The model's output stage now passes less current outward beyond v_knee,
   down to none at v_rail, with v_rail the open-loop step's final level and
   v_knee fitted to its rise from 0.5 to 0.9 V. The transfer switches turn
   on t_on after phi2 (0.10 to 0.28 ns, from the switch deck). The model
   then settled 1.7 to 7.4% early (``scripts/model_bench.py --params-only``
   at the four corners, then the model's step bench).

Model runs of the logic bench went to NaN at a 0.2 ns step (``logic``)
   Once r_transfer fell from 150 to 124.7 Ohm, the transfer switch into Cs
   and the int_reset short gave the model poles that fourth-order
   Runge-Kutta cannot hold at 0.2 ns. The logic bench runs the model at
   0.16 ns and fails if the fastest pole times its step passes 2.7. The
   model stops at start-up on a step that is not a whole number of
   picoseconds, which its delay would round.

Model records of a model that had changed (``make model-records``)
   The first whole run compiled the model and took its parameters while the
   model still had a hard output clip and the CMFB's phi1 load, and its
   table named the commit current when the table was written, which held the
   new model. A spot check of the new model's sine gave a third harmonic of
   -102.6 dBc where the table said -162.6 dBc. ``run`` now records a hash of
   the benches, the model, the logic and each corner's parameters, and
   ``table`` refuses records whose sources changed since. The records in
   ``doc/model_records.rst`` were run again on the model of the CI run.

CI of 30.2 minutes with the model and the logic (``signoff run``, CI run of commit 729ddfe)
   The whole ``.ci/run`` took 164 CPU-minutes and 30 min 15 s on 8 cores,
   against 30 minutes. signoff starts runs in the order of the rows, so the
   cal_range and cal_decision runs, whose rows came last, started 15 minutes
   in, and the spec ended at 21.9 minutes. The faults then took 6.1 minutes,
   most of it the logic fault's whole logic bench, and the tests ran after
   both. Every run was also slower than in the CI run of commit 7b11077: the
   longest integrator run took 2.4 minutes against 1.9, and the one at
   ss_85C_1v08 took 2.3 minutes run alone just after, where it took 1.8 in
   the CI run itself, so the machine itself was slower. The
   model now sums its Runge-Kutta stages as they come, a third faster, the
   logic bench stops once it has failed 20 times, the cal_range and
   cal_decision rows come before the blocks' rows, and ``make check`` runs
   the tests beside the sign-off. The CI run of commit 8c97879 then took
   132 CPU-minutes and 17 min 28 s, its spec 16.8 minutes and its faults 20 s.

Drawn OTA core
--------------

Via4 array too dense under the capacitor's top-plate strap (``signoff run signoff/ota_core.toml``, DRC)
   The island that takes TopMetal1 down to Metal4 held a five by five Via4
   array at the plain 0.22 um space, which V4.b1 forbids for arrays above
   three by three. The array now uses 0.29 um.

Pin shape beyond its metal (same run, DRC)
   A port whose spine carried a single track got a spine shorter than its
   0.6 um pin shape (Pin.f_M3). Every spine is now at least 1 um long.

T0 row beyond the 20 um of LU.b (``scripts/rule_check.py``)
   Once T0 became one row of 28 um fingers, the lower 11.6 um of its Activ
   at the left end lay more than 20 um from its tie above the row, with no
   other row beside it. A row whose Activ reaches more than 19 um below its
   tie now gets a second tie under its tracks.

ota_ac gave no figures on the extracted core (``ota_ac``, tt_27C_1v20, extracted)
   The deck printed the tail current, T2a's current and gm_in from device
   probes, and the extracted netlist numbers its devices afresh, so ngspice
   stopped on the probes. We dropped those three prints. The operating-point
   voltages and the supply current are still printed.

Phase margin 58.8 deg instead of 61.8 deg (``ota_ac``, tt_27C_1v20, extracted)
   The first drawing put 210 fF of wiring on each folding node and 139 fF on
   each splitter source, mostly Metal2 tracks 0.5 um wide at 0.3 um space
   running to spines at the far end of the spine field. The tracks are now
   0.38 um wide at 0.62 um space, the spines 1 um apart, and the folding
   nodes, splitter sources, T5/T8 nodes and tail have the spines nearest the
   rows. That gave 72 fF and 54 fF and 60.3 deg. The two folding nodes still
   shared 14 fF across their neighbouring spines, which counts twice for a
   differential signal, so the p and n sides now have the tail spine between
   them and the rail tracks between them in each row. The margin is then
   60.6 deg with 105.7 MHz and 86.2 dB at typical, and 57.9 to 62.2 deg over
   the four corners of ``signoff run signoff/ota_core.toml``, lowest at
   ff_m40C_1v32.
