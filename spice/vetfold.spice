* vetfold analog top

.subckt vetfold vdd vss ibias clk_half cmp_clk inp inn outp outn vcm_in
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b
+ trim5 trim4 trim3 trim2 trim1 trim0 trim_half cal_en int_reset cmp_q

* bias
xbias vdd vss ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink
+ vc_ref vcm_in vcm_out ib_dac bias

* amplifier and its common-mode loop
xota vdd vss inp inn outp outn vc trim_p trim_n int_reset
+ vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
xcmfb vdd vss outp outn vc vcm_out vc_ref phi1 phi1_b phi2 phi2_b cmfb

* offset trim
xdac vdd vss ib_dac trim5 trim4 trim3 trim2 trim1 trim0 trim_half trim_p trim_n trim_dac

* calibration
xcmp vdd vss outp outn cmp_clk cmp_q cmp_q_b comparator
xcal vdd vss inp inn outp outn vcm_in cal_en int_reset cal_switch

* phases
xphase vdd vss clk_half phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e_b phase_gen

* wire loads, estimated
xw_outp outp vss cparasitic c=20f
xw_outn outn vss cparasitic c=20f
xw_trimp trim_p vss cparasitic c=10f
xw_trimn trim_n vss cparasitic c=10f
xw_vc vc vss cparasitic c=10f

.ends vetfold
