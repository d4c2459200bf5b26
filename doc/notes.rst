Design notes
============

Each note is a design failure met while building the first cut: what
failed, why, and what we changed. Figures are from the schematic at
tt_27C_1v20 unless a corner is named, run with ``signoff sim`` on the bench
that the note names.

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

Discharge cascode of the bootstrapped switch at 1.6 V drain-source
(``blk_boot``)
   The cascode's source floated up while the gate was high. A PMOS now holds
   it at vdd while the switch is on. It still sees about 1.6 V for a moment
   at switch-off, which the drawn cell must review for hot carriers.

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

Output common mode 12 mV below vcm_out in steady state (``startup``, open)
   The transfer switches leave their channel charge on the floating summing
   nodes when phi2 ends, so through phi1 the OTA's inputs sit about 60 mV
   below vcm_in (0.49 V against 0.55 V at tt_27C_1v20). The tail node
   follows them down to 0.11 V, T0 loses current, and VC must fall 13 mV to
   hold the outputs. The CMFB senses in phi1, so its level moves by the same
   13 mV. From the two phases, VC moves 0.22 mV for each mV of input common
   mode and sits within 1 mV of vc_ref at vcm_in. Half-size dummy switches
   on the summing nodes and the bottom plates (not adopted) gave -9.4 mV,
   and a bottom-plate switch of 3 um (not adopted) -9.2 mV. The plan is to
   give T0 more drain room or width, so that the tail does not follow the
   input common mode.

Drawn OTA core
--------------

Via4 array too dense under the capacitor's top-plate strap (``signoff run signoff/ota_core.toml``, DRC)
   The island that takes TopMetal1 down to Metal4 held a five by five Via4
   array at the plain 0.22 um space, which V4.b1 forbids for arrays above
   three by three. The array now uses 0.29 um.

Pin shape beyond its metal (same run, DRC)
   A port whose spine carried a single track got a spine shorter than its
   0.6 um pin shape (Pin.f_M3). Every spine is now at least 1 um long.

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
