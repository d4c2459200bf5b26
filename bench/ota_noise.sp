* vetfold OTA input-referred noise at 1 MHz, differential, schematic
.include $ROOT/spice/ota.spice
.include $ROOT/bench/ota_fixture.spice

Vdd vdd 0 {vdd}
Ibias vdd ibias 20u
Xbias vdd 0 ibias vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink vc_ref vcm_in vcm_out ib_dac bias
Xota vdd 0 inp inn outp outn vc trim_p trim_n 0 vb_tail vb_split vb_ffcas vb_load vb_fold vb_casp vb_casn vb_sink ota
Xfix vdd 0 outp outn vc vc_ref vcm_out ib_dac trim_p trim_n ota_fixture

* one differential source, split by noiseless controlled sources
* The 1 kOhm source resistors are made silent so the figure is the OTA's own noise.
Vdiff diff 0 dc 0 ac 1
Ecm in_cm 0 vcm_in 0 1
Einp src_p in_cm diff 0 0.5
Einn src_n in_cm diff 0 -0.5
Rinp src_p inp 1k noisy=0
Rinn src_n inn 1k noisy=0

* 2 pF loads
XCLp outp 0 cap_cmim w=36.5u l=36.5u
XCLn outn 0 cap_cmim w=36.5u l=36.5u

.control
op
let out_cm_v = 0.5*(v(outp) + v(outn))
let cm_error_mv = 1000*(out_cm_v - v(vcm_out))
echo "out_cm_v = $&out_cm_v"
echo "cm_error_mv = $&cm_error_mv"

* figures
* Three points around 1 MHz with the middle one exactly on it, because meas does not read
* a noise plot. The default sparse solver is kept, since KLU breaks .noise.
noise v(outp,outn) vdiff lin 3 0.99Meg 1.01Meg
setplot noise1
let noise_1mhz = 1e9*inoise_spectrum[1]
let cm_error_mv = op1.cm_error_mv
if abs(cm_error_mv) < 20
  echo "noise_nv = $&noise_1mhz"
else
  echo "no figures: output common mode $&cm_error_mv mV off vcm_out"
end
.endc
.end
