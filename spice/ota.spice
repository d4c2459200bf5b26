* vetfold OTA, the core with its VA wires crossed and the VA equaliser
.subckt ota vdd vss inp inn outp outn vc trim_p trim_n int_reset vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink
* int_p drives fold_n and int_n drives fold_p
Xcore vdd vss inp inn outp outn cross_p cross_n cross_n cross_p vc trim_p trim_n vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota_core

* VA equaliser, closed with int_reset
* CA keeps a railed trial's VA for a few hundred ns, and after the release
* T2a turned it into a jump of vod toward the previous trial. A transmission
* gate, because VA reaches 0.35 V to 1.15 V when the outputs rail.
* At most 2.4 kOhm there (near 0.6 V at ss -40 C 1.08 V), so the 4.8 pF
* between the VA nodes clears with 11.5 ns in the 100 ns reset clock.
xeq_inv int_reset_b int_reset vdd vss sg13g2_inv_1
Xeq_n cross_p int_reset cross_n vss sg13_lv_nmos w=16u l=0.13u ng=8
Xeq_p cross_p int_reset_b cross_n vdd sg13_lv_pmos w=32u l=0.13u ng=8

* crossing wire loads
Xwire_p cross_p vss cparasitic c=20f
Xwire_n cross_n vss cparasitic c=20f
.ends ota
