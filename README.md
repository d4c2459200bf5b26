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
| ota | `spice/ota.spice` | ota_core with the cross wires and their loads |
| cmfb | `spice/cmfb.spice` | switched-capacitor CMFB on the splitter gate |
| bias | `spice/bias.spice` | cascode bias from 20 uA, vc_ref, vcm_in and vcm_out |
| trim_dac | `spice/trim_dac.spice` | 6-bit binary PMOS trim with a half unit |
| comparator | `spice/comparator.spice` | StrongARM with a NAND latch |
| cal_switch | `spice/cal_switch.spice` | input short to vcm_in, output short for int_reset |
| boot_switch | `spice/boot_switch.spice` | bootstrapped NMOS switch |
| boot_ref_switch | `spice/boot_ref_switch.spice` | bootstrapped switch charged from vcm_in, for the summing nodes |
| phase_gen | `spice/phase_gen.spice` | non-overlapping phi1, phi2 and an early phi1e |
| vetfold | `spice/vetfold.spice` | analog top of the blocks above |
| integrator | `spice/integrator.spice` | the application: 1 pF sampling and integrating MIM capacitors a side |
| vetfold_cal | `rtl/vetfold_cal.sv` | reset, divider, start-up wait, search, integrator reset, done |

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
| trim5 to trim0, trim_half | input | trim code |
| cal_en, int_reset | input | input short and integrator reset |
| cmp_q | output | comparator decision |

We sized every device from gm/ID tables (`sizing/gmid.py`) and delay tables of
the kit's cells (`sizing/delay.py`), both made with ngspice at the four corners
and committed under `sizing/tables/`. `sizing/ota_first_cut.py` prints the
OTA's first-cut sizes from them.

## Results at typical

Every figure below is from the schematic at tt_27C_1v20, with estimated wire
loads, from the run `signoff sim signoff/vetfold.toml BENCH --corner
tt_27C_1v20` of the bench in the last column. Where a row has mismatch
samples, the first figure is the nominal run. No figure here comes from an
extracted layout or from the model. The other corners and the rows not yet
met are in `signoff/pending`.

| Row | Limit | Figure at tt_27C_1v20 | Bench |
|---|---|---|---|
| dc_gain | at least 80 dB | 86.2 dB | ota_ac |
| dc_gain_stretch | at least 95 dB (stretch) | 86.2 dB, not met | ota_ac |
| unity_gain_frequency | at least 50 MHz | 107.8 MHz | ota_ac |
| phase_margin | at least 55 deg | 61.8 deg | ota_ac |
| cross_loop_gain | at most 0.8 | 0.354 | ota_loop |
| cm_phase_margin | at least 45 deg | 50.8 deg | ota_cm |
| input_noise | at most 15 nV/rtHz | 6.19 nV/rtHz (estimate from .noise) | ota_noise |
| settling | at most 60 ns | 50.2 ns | integrator |
| offset_calibrated | at most 1 mV | 0.36 mV, 0.30 to 0.48 mV over 5 samples | top |
| offset_raw | reported | 0.0007 mV, 0.03 to 1.55 mV over 5 samples | top |
| calibration_clocks | at most 80 | 69 | top |
| power | at most 3 mW | 1.63 mW | top |
| function | at most 1% | 0.061% | top |
| function_long | at most 1% | 0.049% | top_long |
| startup | at most 5 us | not met, the output common mode settles 12 mV below vcm_out | startup |

The offset after calibration is the integrator's mean step per cycle with zero
input, over eight cycles, as a magnitude. Noise is estimated from `.noise`,
since ngspice has no periodic noise analysis. The model and the logic's flow
are not built yet.

Since ota_core was drawn, `signoff/vetfold.toml` simulates its extracted
netlist in every bench. The table above was made before that. On the extracted
core, `signoff sim signoff/vetfold.toml ota_ac --corner tt_27C_1v20` gives
86.2 dB, 105.7 MHz and 60.6 deg.

![Power-up, calibration and integration at typical](doc/top_tt.png)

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
| T0 | one row |
| XCcp, XCcn | the kit's MIM, top plate on int_p and int_n |

Every port is labelled on its Metal3 spine, and int_p, int_n, fold_p and
fold_n stay separate pins, so that the ota level or a loop bench joins them.

![ota_core as drawn](doc/ota_core_layout.png)

`signoff/ota_core.toml` signs off the extracted core alone (DRC, LVS,
extraction with capacitance, and the phase margin with 2 pF on each output at
the four corners), with a planted layout fault in
`tests/faults/tin_gate_via.patch` that LVS must catch. A whole run of it took
17 seconds and 30 CPU-seconds, and its ota_ac runs on the extracted core gave
these figures (only the phase margin is a row of that configuration).

| Corner | DC gain | Unity-gain frequency | Phase margin |
|---|---|---|---|
| tt_27C_1v20 | 86.2 dB | 105.7 MHz | 60.6 deg |
| ss_85C_1v08 | 82.0 dB | 79.2 MHz | 62.2 deg |
| ss_m40C_1v08 | 83.0 dB | 109.7 MHz | 60.7 deg |
| ff_m40C_1v32 | 89.1 dB | 143.9 MHz | 57.9 deg |

`scripts/rule_check.py` is our own measure of two of the kit's rules from the
SG13G2 Layout Rules (sections 7.2.2, 5.16, 5.17 and 5.25): every part of an N+
Activ outside NWell lies within 20 um of a contacted substrate tie (LU.b), and
the space beside a wide line holds over its parallel run (M1.e, M1.f, Mn.e,
Mn.f, TM2.bR). It exits non-zero on any violation or on a file it cannot read.
`tests/test_rule_check.py` runs it on small layouts, just inside and just
outside each limit, that `tests/cases/rule_layouts.py` writes at test time.

    make gds              # build/gds/ota_core.gds
    make rule-check       # our own LU.b and wide-metal spacing measure
    make layout-picture   # doc/ota_core_layout.png

## Running it

The tools that the project needs are `signoff` (the project's sign-off
command, which judges every row against the specification's limits), ngspice
45 with d_cosim, Icarus Verilog 13, the IHP SG13G2 kit under `$PDK_ROOT`, GNU
make, and Python 3 with pytest, numpy, matplotlib and gdstk. The layout
script runs in the Python that carries KLayout's module (`$PYTHON_EXE`), with
gdstk installed there too.

The whole circuit at typical, power-up, calibration and integration, with a
plot of the outputs and the trim code in `doc/top_tt.png`:

    make top

Everything that CI runs, the build with the drawn core, our own rule check,
`signoff run` whole on `signoff/ota_core.toml` and `signoff/vetfold.toml`, and
the project's tests:

    make check

`.ci/run` installs the packages and runs `make check`, then prints
`signoff/pending`. The last line of `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. While rows stand in `signoff/pending` the verdict
is SIGNOFF OPEN. A whole CI run in a fresh clone took 41 minutes on 8 cores,
most of it the 24 runs of the top bench over corners and mismatch samples.

## Documents

- `doc/design_review.rst`, the review of the plan with a test or run for each finding
- `doc/notes.rst`, the design failures met on the way, with cause and fix
