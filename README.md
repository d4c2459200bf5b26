# vetfold

vetfold is a fully differential folded-cascode OTA with feedforward gain
boosting and a power-up offset calibration. It is the integrator amplifier of
the switched-capacitor ADC front ends on IHP SG13G2, built from sg13_lv
devices for 1.08 to 1.32 V and -40 to 85 C. The topology follows "Folded-cascode
amplifier with efficient feedforward gain-boosting" (Raman, Rombouts and
Weyten).

An NMOS input pair drives a cascode current splitter. One share of the signal
current goes straight to the folding node, the rest drives a cross-coupled
intermediate stage whose output sets the gate of the opposite folding source,
which boosts the DC gain. A switched-capacitor CMFB acts on the splitter gate.
At power-up a successive-approximation search in `rtl/vetfold_cal.sv` sets a
6-bit current trim at the splitter sources, reading the outputs with a
StrongARM comparator, and then the amplifier runs as the integrator of the
front end.

```
 ibias -> bias --------------------- vb_*, vc_ref, vcm_in, vcm_out
                                       |
 inp/inn --+-- cal_switch (vcm_in)     v
           +--------------------> ota_core -------------------> outp/outn --> comparator --> cmp_q
                                  int_p/n x fold_n/p (in ota)                                  |
                trim current --> splitter sources <-- trim_dac <-- trim[5:0], trim_half <-- vetfold_cal
                                  vc <-- cmfb <-- phi1/phi2 <-- phase_gen <-- clk_half <------ (clk, rst_n)
```

## Blocks

Every block is one hand-written SPICE file under `spice/`, with the reason for
each size beside the device. Devices are the kit's sg13_lv transistors, MIM
capacitors and `cparasitic` wire loads, and logic gates are the kit's standard
cells at transistor level. `tests/test_netlists.py` checks that each file
under `spice/` holds its one block, built only of these and of our own blocks.

| Block | File | Function |
|---|---|---|
| ota_core | `spice/ota_core.spice` | input pair, splitter, intermediate stage, folded cascode, CA |
| ota | `spice/ota.spice` | ota_core with the cross wires, their loads, and the VA equaliser that int_reset closes |
| cmfb | `spice/cmfb.spice` | switched-capacitor CMFB on the splitter gate |
| bias | `spice/bias.spice` | cascode bias from 20 uA, vc_ref, vcm_in (8 pF against the phase kicks) and vcm_out |
| trim_dac | `spice/trim_dac.spice` | 6-bit binary PMOS trim with a half unit |
| comparator | `spice/comparator.spice` | StrongARM with a NAND latch |
| cal_switch | `spice/cal_switch.spice` | input short to vcm_in, output short for int_reset |
| boot_switch | `spice/boot_switch.spice` | bootstrapped NMOS switch |
| boot_ref_switch | `spice/boot_ref_switch.spice` | bootstrapped switch charged from vcm_in, for the summing nodes and the bottom-plate short (ng odd there) |
| phase_gen | `spice/phase_gen.spice` | non-overlapping phi1, phi2, an early phi1e and an early end of phi2 (phi2e_b) |
| vetfold | `spice/vetfold.spice` | analog top of the blocks above |
| integrator | `spice/integrator.spice` | the application: 1 pF sampling and integrating MIM capacitors a side, the bottom plates shorted on phi1e |
| vetfold_cal | `rtl/vetfold_cal.sv` | reset, divider, start-up wait, search, integrator reset, done |
| vetfold_int | `model/vetfold_int.sv` | real-number model of the calibrated integrator, for Icarus |

The analog top has these ports.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| ibias | input | 20 uA bias current into the pin |
| clk_half | input | 5 MHz clock of the phases, from the logic |
| cmp_clk | input | comparator strobe, from the logic |
| inp, inn | input | OTA inputs (the summing nodes) |
| outp, outn | output | OTA outputs |
| vcm_in | output | input common mode for the integrator |
| phi1, phi1e, phi2 (and \_b) | output | phases for the integrator switches |
| phi2e_b | output | transfer phase, ending before phi2 |
| trim5 to trim0, trim_half | input | trim code |
| cal_en, int_reset | input | input short and integrator reset |
| cmp_q | output | comparator decision |

We sized every device from gm/ID tables (`sizing/gmid.py`) and delay tables of
the kit's cells (`sizing/delay.py`), both made with ngspice at the four corners
and committed under `sizing/tables/`. `sizing/ota_first_cut.py` prints the
OTA's first-cut sizes from them.

## Results

Every figure below comes from one `signoff run signoff/vetfold.toml`, in the
CI run of commit 8c97879 in a fresh clone with an empty HOME (`.ci/run`,
2026-12-26). Each bench there simulates the drawn ota_core as extracted with
its capacitance, its fingers merged into the schematic's devices, and every other block from its schematic with estimated wire
loads. signoff labels these runs schematic, since not every block is
extracted. The last column says extracted core for the benches that hold
ota_core and schematic for the blocks' own benches. model_agreement sets the
real-number model's settling against the transistors' (model against
extracted core), and the logic's two rows run the RTL in Icarus, around the
model and alone. Where a row has mismatch samples, the cell gives the range
over its five samples. The cal_range rows give the range over their cases.

| Row | Limit | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 | Unit | Netlist |
|---|---|---|---|---|---|---|---|
| dc_gain | at least 80 | 87.2 | 84.4 | 83.7 | 89.8 | dB | extracted core |
| dc_gain_stretch | at least 95 (stretch) | 87.2 |  |  |  | dB | extracted core |
| unity_gain_frequency | at least 50 | 110.6 | 83.2 | 114.7 | 147.4 | MHz | extracted core |
| phase_margin | at least 55 | 63.9 | 65.5 | 64.3 | 61.5 | deg | extracted core |
| cross_loop_gain | at most 0.8 | 0.401 | 0.607 | 0.254 | 0.289 | V/V | extracted core |
| cm_phase_margin | at least 45 | 51.5 | 53.9 | 51.5 | 49.3 | deg | extracted core |
| input_noise | at most 15 | 6.08 | 7.3 | 5.16 | 4.81 | nV/rtHz | extracted core |
| settling | at most 60 | 46.1 | 58.2 | 48.6 | 35.2 | ns | extracted core |
| offset_calibrated | at most 1 | 0.0062 to 0.147 | 0.0624 to 0.257 | 0.00623 to 0.295 | 0.0387 to 0.319 | mV | extracted core |
| calibration_clocks | at most 80 | 45 | 45 | 45 | 45 | clocks | extracted core |
| offset_raw | reported | 0.222 to 0.501 | 0.167 to 0.426 | 0.0275 to 0.562 | 0.0992 to 0.651 | mV | extracted core |
| power | at most 3 | 1.65 |  |  |  | mW | extracted core |
| function | at most 1 | 0.0829 | 0.0897 | 0.0818 | 0.0973 | % | extracted core |
| function_long | at most 1 | 0.0539 |  |  |  | % | extracted core |
| startup | at most 5 | 1.75 | 3.45 | 1.75 | 1.15 | us | extracted core |
| model_agreement | at most 10 | 5.63 | 1.70 | 6.96 | 7.42 | % | model against extracted core |
| logic_bench | at most 0 | 0 |  |  |  | failures | RTL around the model |
| logic_reset | at most 0 | 0 |  |  |  | outputs | RTL |
| boot_on_resistance | at most 200 | 74.1 | 114.6 | 118.0 | 54.7 | Ohm | schematic |
| switch_device_voltage | at most 1.65 | 1.48 | 1.4 | 1.45 | 1.58 | V | schematic |
| cal_input_resistance | at most 1000 | 140.8 | 172.2 | 192.1 | 113.2 | Ohm | schematic |
| cal_reset_resistance | at most 2000 | 59.4 | 87.6 | 84.2 | 45.3 | Ohm | schematic |
| phase_non_overlap | at least 0.5 | 0.921 | 1.42 | 1.27 | 0.622 | ns | schematic |
| early_phase_lead | at least 0.3 | 0.729 | 1.11 | 0.94 | 0.492 | ns | schematic |
| transfer_phase_lead | at least 0.3 | 0.862 | 1.32 | 1.15 | 0.58 | ns | schematic |
| phase_node_transition | at most 0.5 | 0.247 | 0.327 | 0.278 | 0.185 | ns | schematic |
| comparator_decides | at least 1 | 1 | 1 | 1 | 1 | 1 = both signs of 1 mV resolved | schematic |
| comparator_delay | at most 10 | 0.524 | 0.993 | 1.77 | 0.318 | ns | schematic |
| dac_dnl | at most 0.5 | 3.68e-05 | 9.33e-05 | 0.000393 | 1.58e-05 | LSB | schematic |
| logic_calibration_clocks | exactly 45 | 45 | 45 | 45 | 45 | clocks | schematic |
| cal_decision_after_rail | at least 4 | 4 | 4 | 4 | 4 | of 4 decisions | extracted core |
| offset_full_scale_calibration | at most 1 |  |  | 0.303 |  | mV | extracted core |
| cal_range_raw | at least 0.5 |  |  |  | 1.03 to 1.05 | of the target | extracted core |
| cal_range_calibrated | at most 1 |  |  |  | 0.116 to 0.712 | of the bound | extracted core |
| cal_range_switch | at most 1 |  |  |  | 1.65 (open) | of the bound | extracted core |

dc_gain_stretch is a stretch row and gates nothing. The offsets are the
integrator's mean step per cycle with zero input, over eight cycles, as a
magnitude. Noise is estimated from `.noise`, since ngspice has no periodic
noise analysis and its devices are silent in transient. The logic's bench and
reset test have no corner, and their figures stand in the typical column. The
rows of the logic's flow are not built yet and stand on the pending list.

The extracted core keeps the margins that we sized in before drawing, 3 dB
over the gain limit and 4 deg over both phase margin limits: at least 83.7 dB
(ss_m40C_1v08), 61.5 deg of phase margin and 49.3 deg of common-mode phase
margin (ff_m40C_1v32). Settling pays for them, 58.2 ns at ss_85C_1v08 against
60 ns, where the first cut's schematic gave 53.2 ns (the Design notes say what
moved).

### Calibration

The search runs with trim_half high and drops it at the end, so it leaves at
most half a step, one DAC unit, plus the comparator's share. A unit is the DAC
unit current over gm_in, from `blk_dac` and `ota_ac` on the schematic: 0.36 mV
at tt_27C_1v20, 0.44 mV at ss_85C_1v08, 0.32 mV at ss_m40C_1v08 and 0.30 mV at
ff_m40C_1v32. `cal_decision` gives half a step 228, 286, 100 and 109 mV at
the strobe at those four corners, so the comparator's offset, estimated at 15 mV at 3 sigma
for its input pair, refers to at most 0.05 mV at the input. A calibrated
offset should then lie within one unit plus 0.05 mV of the offset that the
search sees.

The search sees the OTA's offset and not what the integrator's switches add
in operation, since their charge never reaches the OTA during a trial. A
screen of single parts on a sample with 0.68 mV between the two (Design
notes) put 0.45 mV of it in the bottom-plate switches and 0.23 mV in the
transfer switches, and no part of the OTA carried more than 0.04 mV. One
switch now shorts the two bottom plates, so its charge splits evenly, and
small transmission gates hold their common mode. What is left comes mostly from the
transfer switches' length, 0.05 mV a nanometre.

Over CI's 24 top runs, the search's raw offset (`search_raw_mv`, from the
slopes of its trials) against the raw offset in operation
(`offset_raw_signed_mv`) has slope 0.929, intercept +0.020 mV and 0.095 mV
rms left, where the CI run of commit cb85398 had 0.73, +0.07 mV and 0.13 mV
(`python3 scripts/offset_table.py line --runs build/signoff/vetfold/spec/top`).
CI's raw offsets are small, at most 0.65 mV, so the part of the gap that does
not follow the offset pulls the slope below 1. The largest gap is 0.21 mV at
tt_27C_1v20, 0.11 mV at ss_85C_1v08, 0.12 mV at ss_m40C_1v08 and 0.31 mV at
ff_m40C_1v32. Every one of the 24 calibrated offsets lies within one unit
plus 0.05 mV of zero, the worst 0.43 mV at ss_85C_1v08 (the nominal run,
against 0.49 mV there), and no search made a decision against the balance of
its own trial slopes (`search_wrong_decisions` is 0 in all 24 runs).

`cal_range` places known offsets in single devices at ff_m40C_1v32 and
calibrates each, nominal circuit, extracted core, in the same CI run:

| Case | Device | Raw (mV) | After (mV) | Bound (mV) | Search's residual (mV) |
|---|---|---|---|---|---|
| 1 | input pair, delvto -3 mV | +3.088 | -0.273 | 0.5 | -0.283 |
| 2 | input pair, delvto +15 mV | -15.478 | +0.116 | 1 | +0.181 |
| 3 | T5, delvto +7.3 mV | +3.108 | +0.356 | 0.5 | +0.337 |
| 4 | one transfer switch, 10 nm longer | -0.523 | -0.823 | 0.5 | -0.296 |

The first three are met. In case 3 one trial went against the balance of
the search's own trial slopes (`search_wrong_decisions` is 1), which we have
not traced, and the case still ends within its bound. Case 4 is not met: no trial sees a transfer switch's
charge, so the search leaves its own residual and the switch's offset stays.
It stands on the pending list with three recorded ways of taking the term out
at its source, none kept (Design notes).

Five draws a corner are thin evidence. `make offset-draw`, outside CI, ran 30
samples at ff_m40C_1v32 with our own seed (2701) on commit 876daff, whose
netlists are those of the CI run, and wrote `doc/offset_draw.rst`. Its raw
offsets reach 3.44 mV, and after calibration the worst is 0.382 mV
(sample 22), the rms 0.199 mV, and none lies beyond 1 mV. The search less the
operation is 0.122 mV rms there, with slope 0.902.

On the model, where no switch charge reaches the search, the worst of 1001
raw offsets a corner across the trim range ends at 0.30 to 0.43 mV over the
four corners, 0.43 mV at ss_85C_1v08 (`make model-records`, Real-number
model).

### Start-up and the crossings

The output common mode reaches 10 mV of vcm_out 1.15 to 3.45 us after the
supply ramp, slowest at ss_85C_1v08, where it settles 7.4 mV above vcm_out,
so its crossing of the band moves by tenths of a microsecond with small
changes (Design notes). The logic waits 60 clocks, 5.95 us after the ramp,
before cal_en. The eight zero-input cycles of the raw offset begin 4.35 us
after the ramp, 0.9 us after the slowest start-up.

The blocks' shortest benches also ran once, nominal, at the crossings of the
ranges that the locked corners leave out (`make crossings`, which writes the
Crossings table in `doc/crossings.rst`), on the CI run's circuit, with
ota_core extracted in the benches that hold it, though the table says
schematic as `signoff sim` labels it. Every row holds there, among them a
cross loop gain of 0.765 at ff 85 C 1.08 V, which missed before the tail bias
copy got its own drain, a gap of 0.62 ns at ff -40 C 1.32 V with slow
passives, and start-up within 2.25 us.

### Real-number model

`model/vetfold_int.sv` is a real-number model of the calibrated integrator
for Icarus, not for synthesis. It holds the OTA as a transconductor with its
feedforward path (gm_ff, the input pair's share through T5) and its boost
path (VA on CA with ro_a, driving T2a's gm_b), a non-dominant pole p_fold,
the output node with ro_b and c_b, slewing at i_slew, T2a's boost limited to
i_boost, and an output stage whose outward current falls from v_knee to
nothing at v_rail. Around it sit Cs, Ci, the next stage's load, the OTA's
input capacitance and the summing node's, the transfer switches with their
resistance and turn-on delay, the input short of cal_en, int_reset with the
VA equaliser, the trim DAC as input-referred units and the comparator. Its
equations head the file.

The `model` bench (`scripts/model_bench.py`) gives the model its parameters
at each corner from block runs of the same netlists: the open-loop AC
response at 2 pF and 1 pF loads fitted to a DC gain, a dominant pole, the
doublet of the VA path and a non-dominant pole (`bench/model_ota.sp`, the
CMFB in its transfer phase), the boost limit from the OTA with its outputs
held (`bench/model_held.sp`), the slew and the knee from the open-loop step
into 1 pF, the DAC step at the OTA's input in closed loop
(`bench/model_dac.sp`), and the switches' resistance, turn-on and the
summing node's capacitance (`bench/model_switch.sp`). It then runs the
`integrator` bench's own deck on the transistors and the model on the same
step, and prints `settle_error_pct`, the magnitude of the difference of the
two 0.1% settling times against the transistors' (model_agreement in the
table above, against the settling row). The model's settling time and its
parameters below are from the CI run, fitted to block runs with ota_core
extracted and every other block schematic:

| Figure | tt_27C_1v20 | ss_85C_1v08 | ss_m40C_1v08 | ff_m40C_1v32 |
|---|---|---|---|---|
| 0.1% settling, model (ns) | 43.5 | 57.2 | 45.2 | 32.6 |
| dominant pole (kHz) | 116 | 84 | 166 | 152 |
| doublet pole, 1/(ro_a CA) (MHz) | 1.15 | 1.34 | 1.20 | 1.14 |
| doublet zero (MHz) | 25.7 | 20.9 | 26.7 | 34.2 |
| non-dominant pole p_fold (MHz) | 377 | 332 | 417 | 434 |
| largest fit error, gain (dB) | 0.57 | 0.72 | 0.47 | 0.43 |
| largest fit error, phase (deg) | 1.16 | 1.88 | 0.82 | 0.59 |
| gm_ff (mS) | 2.36 | 2.02 | 2.43 | 2.77 |
| gm_b (mS) | 1.49 | 1.31 | 1.70 | 1.81 |
| ro_b (kOhm) | 435 | 524 | 284 | 372 |
| c_b (pF) | 1.15 | 1.41 | 1.16 | 1.01 |
| c_in (pF) | 0.395 | 0.389 | 0.412 | 0.415 |
| c_sum (fF) | 57 | 58 | 58 | 56 |
| i_slew (uA) | 368 | 365 | 323 | 355 |
| i_boost (uA) | 360 | 307 | 307 | 399 |
| v_knee (V) | 0.341 | 0.273 | 0.373 | 0.477 |
| v_rail (V) | 1.158 | 1.029 | 1.043 | 1.286 |
| v_unit (mV) | 0.359 | 0.423 | 0.302 | 0.299 |
| r_transfer (Ohm) | 124 | 186 | 178 | 94 |
| t_on (ns) | 0.16 | 0.27 | 0.28 | 0.10 |

The model settles 1.7 to 7.4% early, within the 10% of the limit but beyond
our aim of 5% at three corners. Its overshoot decays faster than
the transistors' and its later ring is about half theirs, so where a ring
peak of the transistors sits just inside the 0.1% band, as the third one
does at ff_m40C_1v32 (0.94 mV against 1 mV), the row's measure stands on a
knife edge (review M5). The model leaves out the summing switches' kick at
the end of the transfer, the common-mode loop, noise and mismatch.
`tests/model_tb.sv` gives the model known answers, and `tests/test_model.py`
holds its step to the same equations written in numpy.

`make model-records`, outside CI, runs the calibration through the model and
the RTL at each corner's parameters over 1001 raw offsets evenly across the trim
range, with comparator offsets drawn at 5 mV sigma, and a long sampled sine
through the integrator, and writes `doc/model_records.rst`. Its run on the
model of commit 8c97879, with each corner's parameters from its own model
bench run, took 218 CPU-minutes and 36 minutes at 7 jobs. Every case
reached cal_done, and every figure is the model's:

| Corner | Median (mV) | 99th percentile (mV) | Worst (mV) | Sine error (% of 1 V) | Largest harmonic (dBc) |
|---|---|---|---|---|---|
| tt_27C_1v20 | 0.180 | 0.356 | 0.364 | 0.0049 | -102.6 |
| ss_85C_1v08 | 0.211 | 0.419 | 0.426 | 0.0079 | -95.0 |
| ss_m40C_1v08 | 0.151 | 0.299 | 0.306 | 0.0073 | -99.3 |
| ff_m40C_1v32 | 0.150 | 0.296 | 0.303 | 0.0032 | -126.9 |

The calibrated offset is the mean step of eight zero-input cycles, as in
`top`. Its worst lies within one unit plus 0.005 mV, the comparator's share,
and no case passes 0.5 mV. The model has no switch charge, so it holds the
search's own residual and not the gap between the search and operation that
the transistor samples show (Calibration). The sine's third harmonic comes
from the output stage's knee, which the peaks of 0.5 V pass at every
corner.

### Logic

`tests/logic_tb.sv` runs `rtl/vetfold_cal.sv` around the model at its
typical parameters (`logic`, no corners, since the RTL has none): 131
calibrations, offsets 0.1 unit either side of each of the 63 decision levels
and beyond both ends of the range, each checked for its final code against
the ideal search, its residual within one unit, 45 clocks from cal_en to
cal_done, one clock of int_reset before each trial and before cal_done, the
code moving only under int_reset, trim_half dropped with the last int_reset,
and a reset in the middle of a search. A run stops once it has counted 20
failures, which is all that a planted fault needs. `tests/reset_tb.sv` (`logic_reset`)
holds rst_n low from power-up with cmp_q unknown and counts the unknown
outputs from the fall of rst_n through the calibration. Both benches share
their sequence monitor with `tests/sequence_tb.sv`, whose ideal comparator
sweeps every step at eleven places.

Four faults are planted, each a patch that signoff applies to a copy:

| Patch | Slip | Caught by |
|---|---|---|
| `tests/faults/discharge_cascode_gate.patch` | boot_switch's discharge cascode gated from on_b | `switch_device_voltage` |
| `tests/faults/cmfb_sense_oversized.patch` | the CMFB's sensing capacitors sized a third of CA, which the model's c_b takes up (1.4 to 4.2 pF at ss_85C_1v08) | `unity_gain_frequency` |
| `tests/faults/last_bit_kept.patch` | the last trial's decision not applied | `logic_bench` |
| `tests/faults/tin_gate_via.patch` (ota_core) | Tinn's gate straps without Via1 | LVS |

### CI cost

The CI run above took 132 CPU-minutes (7890.0 s user and 53.2 s system, from
`/usr/bin/time -v`) and 17 minutes 28 seconds on 8 cores, with nothing else
running, against the 200 CPU-minutes and 30 minutes that CI must fit. The
largest benches, by the run time of their single-threaded runs from the run
folders' file times, were `top` (24 runs, 80 minutes, the longest 4.3
minutes), `cal_range` (4 runs, 10.1 minutes, the longest 2.9), `integrator`
(4 runs, 10.1 minutes), `model` (4 runs, 9.8 minutes, the longest 2.7),
`cal_decision` (4 runs, 6.8 minutes) and `logic` (one run, 3.5 minutes). The
faults took 20 s after the spec, and the tests ran beside the sign-off. The
same netlists took up to 1.6 times as long as in the CI run of commit
7b11077, 100 CPU-minutes before the model and the logic's benches (the
integrator 10.1 minutes against 6.3, top 80 against 66), because the
machine itself was slower on the day (Design notes, CI of 30.2 minutes). The benches with the logic run at ngspice's own trtol of 7 with a
largest step of 2 ns, and the integrator at reltol 1e-3 and chgtol 1e-15
(Design notes). A machine of 2 cores would need about 66 minutes for the
same CPU time (an estimate, not a run). Each bench's `minutes` bound is at
least three times its longest run in this CI run.

The plot below is the nominal run at tt_27C_1v20 with the extracted core, from
`make top` on commit 876daff, whose netlists are those of the CI run: the
outputs, the input (full scale through the calibration, shaded), and the
trim code of the search.

![Power-up, calibration and integration at tt_27C_1v20](doc/top_tt.png)

## Drawn OTA core

`layout/ota_core.py` draws ota_core with gdstk from the kit's own PCells, which
it makes one at a time with KLayout's Python module. It reads every W, L and
ng from `spice/ota_core.spice` and splits each device into units, so a resize
of the schematic needs no edit of the script, and it stops on any line of the
schematic that it cannot draw. Each matched pair lies in rows of units with a
shorted dummy at each end, and every row has its own substrate or well tie
along it. Sources, drains and gates reach Metal2 tracks below and above each
row, and each net has one Metal3 spine to the right of the rows. The folding
nodes, the splitter sources, the T5/T8 nodes and the tail have the spines
nearest the rows, because their wiring sets the phase margin.

| Group | Arrangement |
|---|---|
| Tinp/Tinn | two rows, ABBA over BAAB, units of two fingers |
| T2ap/T2an, T2bp/T2bn | two rows each, balanced rows over their complements |
| T1, T3, T4, T5, T6, T7, T8 pairs | one row each, interdigitated ABBA |
| T0 | one row of 28 um fingers, with a second substrate tie under it for LU.b |
| XCcp, XCcp2, XCcn, XCcn2 | the kit's MIM, two a side (one holds at most 8 pF), top plates on int_p and int_n |

Every port is labelled on its Metal3 spine, and int_p, int_n, fold_p and
fold_n stay separate pins, so that the ota level or a loop bench joins them.

![ota_core as drawn](doc/ota_core_layout.png)

`signoff/ota_core.toml` signs off the extracted core alone (DRC, LVS,
extraction with capacitance, and the phase margin with 2 pF on each output at
the four corners), with a planted layout fault in
`tests/faults/tin_gate_via.patch` that LVS must catch. In the CI run named
under Results it ended SIGNOFF PASS, and its ota_ac runs on the extracted
core gave the same figures as those of `signoff/vetfold.toml` (only the phase
margin is a row of that configuration). The drawn core covers 73,480 um2.

Magic's extraction has one device a finger, 248 in all. `make extracted`
writes it with `signoff extract signoff/ota_core.toml ota_core`, and
`scripts/merge_fingers.py` merges the fingers of each device back into the
schematic's 21 devices, with the summed widths, junction areas and
perimeters, drops the 28 dummies whose four terminals share one net, and
keeps every capacitor. `signoff/vetfold.toml` simulates that netlist
(`extracted`), which signoff matches against the schematic, and
`signoff/ota_core.toml` still simulates Magic's own. The merge took a third
off each transient run (Design notes).

`scripts/rule_check.py` is our own measure of two of the kit's rules from the
SG13G2 Layout Rules (sections 7.2.2, 5.16, 5.17 and 5.25): every part of an N+
Activ outside NWell lies within 20 um of a contacted substrate tie (LU.b), and
the space beside a wide line holds over its parallel run (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR). It exits non-zero on any violation or on a file it cannot read.
`tests/test_rule_check.py` runs it on small layouts, just inside and just
outside each limit, that `tests/cases/rule_layouts.py` writes at test time.

    make gds              # build/gds/ota_core.gds
    make extracted        # Magic's netlist of the core and its merged fingers
    make rule-check       # our own LU.b and wide-metal spacing measure
    make layout-picture   # doc/ota_core_layout.png

## Running it

The tools that the project needs are `signoff` (the project's sign-off
command, which judges every row against the specification's limits), ngspice
45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make, and Python 3 with pytest, numpy, matplotlib and gdstk. The layout
script runs in the Python that carries KLayout's module (`$PYTHON_EXE`), with
gdstk installed there too.

The whole circuit at typical, power-up, calibration and integration, the
nominal run alone, with a plot of the outputs and the trim code in
`doc/top_tt.png`. On a new machine it first installs the Python packages
(`make deps`, which `.ci/run` takes too):

    make top

Everything that CI runs, the build with the drawn core, our own rule check,
`signoff run` whole on `signoff/ota_core.toml` and `signoff/vetfold.toml`, and
the project's tests:

    make check

A draw of 30 mismatch samples at ff_m40C_1v32 with our own seed, outside CI,
and its table in `doc/offset_draw.rst`:

    make offset-draw

The calibration on the model and the logic over 1001 raw offsets a corner
and a sine of 1024 cycles, outside CI, and their tables in
`doc/model_records.rst` (MODEL_RECORDS_JOBS vvp runs at a time, 3 unless
given):

    make model-records MODEL_RECORDS_JOBS=8

`.ci/run` installs the packages (`make` and `patch` from Debian, then `make
deps`) and runs `make check`, then prints
`signoff/pending`. `make check` runs the tests beside the sign-off and prints
their report after it. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN. Its time and cost are under CI cost above.

## Documents

- `doc/design_review.rst`, the review of the plan with a test or run for each finding
- `doc/notes.rst`, the design failures met on the way, with cause and fix
- `doc/crossings.rst`, the Crossings table, generated by `make crossings`
- `doc/offset_draw.rst`, the offsets of a draw of 30 samples at ff_m40C_1v32, generated by `make offset-draw`
- `doc/model_records.rst`, the calibration and the sine on the model, generated by `make model-records`
