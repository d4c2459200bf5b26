* model bench: the trim DAC's step referred to the OTA input
* The OTA closes its loop through ideal level shifts, inp - inn = -(outp - outn)
* about vcm_in, so vid at balance is the offset that the trim sets.
.include $ROOT/spice/ota.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ibias vdd ibias 20u
Xbias vdd vss ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd vss inp inn outp outn vc trim_p trim_n vss vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
Xdac vdd vss ib_dac code5 code4 code3 code2 code1 code0 trim_half trim_p trim_n trim_dac

* CMFB held in its sensing phase, VC at its steady state, as ota_fixture
Xcmfb vdd vss outp outn vc vcm_out vc_ref vdd vss vss vdd cmfb
Bdrive drive vss V = v(vc_ref) + 0.5*(v(outp) + v(outn)) - v(vcm_out)
Rvc drive vc 1Meg noisy=0

* unity feedback about vcm_in
Einp inp vcm_in outn outp 0.5
Einn inn vcm_in outp outn 0.5

* code 32 and trim_half high through kit buffers, each bit its own source
V5 c5_src 0 {vdd}
V4 c4_src 0 0
V3 c3_src 0 0
V2 c2_src 0 0
V1 c1_src 0 0
V0 c0_src 0 0
Vh h_src 0 {vdd}
Xb5 code5 c5_src vdd vss sg13g2_buf_1
Xb4 code4 c4_src vdd vss sg13g2_buf_1
Xb3 code3 c3_src vdd vss sg13g2_buf_1
Xb2 code2 c2_src vdd vss sg13g2_buf_1
Xb1 code1 c1_src vdd vss sg13g2_buf_1
Xb0 code0 c0_src vdd vss sg13g2_buf_1
Xbh trim_half h_src vdd vss sg13g2_buf_1

.control
set num_threads=1
op
let vid_mid = v(inp) - v(inn)
let vdd_v = v(vdd)
let cm_error_mv = 1000*(0.5*(v(outp) + v(outn)) - v(vcm_out))
echo "cm_error_mv = $&cm_error_mv"
* code 33, trim_half high
alter v0 dc = $&vdd_v
op
let vid_up = v(inp) - v(inn)
* code 32, trim_half low
alter v0 dc = 0
alter vh dc = 0
op
let vid_half = v(inp) - v(inn)
echo "vid_mid = $&op1.vid_mid"
echo "vid_up = $&op2.vid_up"
echo "vid_half = $&vid_half"
.endc
.end
