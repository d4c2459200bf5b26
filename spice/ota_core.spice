* vetfold folded-cascode OTA core with feedforward gain boosting
.subckt ota_core vdd vss inp inn outp outn int_p int_n fold_p fold_n vc trim_p trim_n vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink

* tail T0
* 0.825 mA, L 1, mirrored at its own drain voltage in the bias
* gm/ID 13 to 20 with 50 to 70 mV over its saturation voltage, so it stays saturated
* while the summing nodes sit 60 to 80 mV below vcm_in in phi1
XT0 tail vb_tail vss vss sg13_lv_nmos w=560u l=1u ng=80

* input pair Tin
* gm/ID 12.5, 0.41 mA, so gm_in near 5.2 mS, L 0.5 for 44 um2 of gate
XTinp trim_p inp tail vss sg13_lv_nmos w=88u l=0.5u ng=8
XTinn trim_n inn tail vss sg13_lv_nmos w=88u l=0.5u ng=8

* splitter, T6 to VA and T5 to the feedforward path, gm/ID 15 and 0.175 mA each
* T6 is long for roA. T5 is short to keep the splitter and VC poles high.
XT6p int_p vb_split trim_p vss sg13_lv_nmos w=112u l=1u ng=8
XT6n int_n vb_split trim_n vss sg13_lv_nmos w=112u l=1u ng=8
XT5p mid_p vc trim_p vss sg13_lv_nmos w=40u l=0.35u ng=8
XT5n mid_n vc trim_n vss sg13_lv_nmos w=40u l=0.35u ng=8

* intermediate load T7
* gm/ID 8, 0.175 mA, L 2 for gm/gds near 180
XT7p int_p vb_load vdd vdd sg13_lv_pmos w=156u l=2u ng=12
XT7n int_n vb_load vdd vdd sg13_lv_pmos w=156u l=2u ng=12

* CA, 9.6 pF from VA to vdd in two MIMs (8 pF is the largest one), so wz = gmB/CA sits near 20 MHz
* Larger CA lifts both phase margins. It costs settling at ss 85 C.
XCcp int_p vdd cap_cmim w=73u l=73u
XCcn int_n vdd cap_cmim w=73u l=73u
XCcp2 int_p vdd cap_cmim w=33u l=33u
XCcn2 int_n vdd cap_cmim w=33u l=33u

* feedforward cascode T8
* gm/ID 15, 0.175 mA, L 0.35
XT8p folding_p vb_ffcas mid_p vss sg13_lv_nmos w=40u l=0.35u ng=4
XT8n folding_n vb_ffcas mid_n vss sg13_lv_nmos w=40u l=0.35u ng=4

* folding sources, T2a driven by the other side's VA, T2b fixed
* T2a gm/ID 12 to 15, 0.10 mA, so gmB near 1.3 mS
* Wide for a low VSG, which lifts VA and gives T6 its drain room at ss 85 C.
XT2ap folding_p fold_p vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
XT2an folding_n fold_n vdd vdd sg13_lv_pmos w=80u l=0.5u ng=8
* T2b gm/ID 9, 0.21 mA, L 1 for its drain resistance at 0.2 V
XT2bp folding_p vb_fold vdd vdd sg13_lv_pmos w=176u l=1u ng=16
XT2bn folding_n vb_fold vdd vdd sg13_lv_pmos w=176u l=1u ng=16

* output branches, the p side folding node drives outn
* T4 gm/ID 12, 0.15 mA, L 0.5
XT4p outn vb_casp folding_p vdd sg13_lv_pmos w=88u l=0.5u ng=8
XT4n outp vb_casp folding_n vdd sg13_lv_pmos w=88u l=0.5u ng=8
* T3 gm/ID 12.5, 0.15 mA, L 2 for gm/gds near 40
* Kept narrow, since its gate capacitance at the T1 drain slows the integrator's settling.
XT3p outn vb_casn sink_n vss sg13_lv_nmos w=100u l=2u ng=10
XT3n outp vb_casn sink_p vss sg13_lv_nmos w=100u l=2u ng=10
* T1 gm/ID 12, 0.15 mA, L 2 for its drain resistance at 0.2 V
XT1p sink_n vb_sink vss vss sg13_lv_nmos w=96u l=2u ng=8
XT1n sink_p vb_sink vss vss sg13_lv_nmos w=96u l=2u ng=8
.ends ota_core
